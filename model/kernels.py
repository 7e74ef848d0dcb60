"""Per-reference-cycle kernels of the phase-domain model (times in ps, vctrl in V)."""

import math

import numpy as np
from numba import njit

# constant parameters (pf)
P_ICP_UP = 0
P_ICP_DN = 1
P_C_CTRL = 2
P_VPRE = 3
P_RESET = 4
P_PD_OFFSET = 5
P_VWIN_LO = 6
P_VWIN_HI = 7
P_VMIN = 8
P_VMAX = 9
P_TRIM_V0 = 10      # vctrl of the trim table's two thresholds
P_TRIM_V1 = 11
P_PULL_MEAN = 12
P_PULL_SWING = 13   # half the swing over the beat
P_JITTER_WINDOW = 14   # helper jitter over one spacing window, ps
P_TAP_JITTER = 15
P_WINDOW = 16          # that window's length, ps
P_MISMATCH = 18     # eight stages, fraction of the mid-scale delay
P_EXTRA = 26        # eight stages, ps
P_LANE = 34         # eight taps, line tap to far tap
P_MEASURE = 42      # eight taps, mux branch offset seen by the samplers only
P_SKEW = 50         # sampler paths A and B
P_RAMP_ON = 52      # nonzero while the helper follows its start-up ramp
P_RAMP_TIME = 53    # RAMP_KNOTS plant times, ps
RAMP_KNOTS = 48
P_RAMP_PPM = P_RAMP_TIME + RAMP_KNOTS
P_SIZE = P_RAMP_PPM + RAMP_KNOTS

# rows of the vctrl table: the grid, four bands' mid-scale delay, the pump's tracking
ICP_ROW = 5

# float state (sf)
S_TIME = 0          # last clk_cal edge
S_NEXT_REF = 1
S_PERIOD = 2
S_VCTRL = 3
S_HPHASE = 4        # helper phase in cycles at S_HTIME
S_HTIME = 5
S_HFREQ = 6         # helper frequency from its codes, cycles a ps
S_HFREQ_PULLED = 7
S_CAL_PHASE = 8     # helper phase of the next clk_cal edge
S_LAST_REF = 9
S_ERROR = 10        # last phase error at the detector
S_EDGES = 11        # the four previous reference edges, latest first
S_SUMS = 15         # prefix sums over the stages: trim ratio at the low threshold with
                    # mismatch, ratio change to the high threshold, extra delay (9 each)
S_SIZE = 42
HISTORY = 4

# integer state (si)
I_REF_ON = 0
I_PD_ACTIVE = 1
I_HARMONIC = 2
I_LOCK = 3
I_LATE = 4
I_ORDER1 = 5
I_ORDER0 = 6
I_COUNT = 7
I_OVF = 8
I_REF_EDGES = 9
I_A1 = 10
I_A2 = 11
I_B1 = 12
I_B2 = 13
I_NOISE = 14
I_TRACE = 15
I_VWIN_HI = 16
I_VWIN_LO = 17
I_SIZE = 18

# controller outputs (ctl)
C_BAND = 0
C_TRIM = 1          # eight entries, stage 1 first
C_SEL = 9
C_SWAP = 10
C_WINDOW = 11
C_CLR = 12
C_PRE = 13
C_PD_EN = 14
C_GATE_EN = 15
C_SIZE = 16

COUNTER_SIZE = 4096
NOISE_PER_EDGE = 3


@njit(cache=True)
def interpolate(x, table, row):
    """Row `row` of table against the grid in row 0, linear, held at the ends."""
    grid = table[0]
    last = grid.size - 1
    if x <= grid[0]:
        return table[row, 0]
    if x >= grid[last]:
        return table[row, last]
    low, high = 0, last
    while high - low > 1:
        middle = (low + high) // 2
        if grid[middle] <= x:
            low = middle
        else:
            high = middle
    share = (x - grid[low]) / (grid[high] - grid[low])
    return table[row, low] + share * (table[row, high] - table[row, low])


@njit(cache=True)
def stage_delays(vctrl, band, ctl, pf, table, ratio, out):
    # Each stage is its band's mid-scale curve times its own ratio for its code,
    # the ratio taken linearly in vctrl between the thresholds and held outside.
    base = interpolate(vctrl, table, 1 + band)
    share = threshold_share(vctrl, pf)
    for k in range(8):
        code = ctl[C_TRIM + k]
        low = ratio[band, 0, k, code]
        scale = low + share * (ratio[band, 1, k, code] - low)
        out[k] = base * (scale + pf[P_MISMATCH + k]) + pf[P_EXTRA + k]


@njit(cache=True)
def odd_stage_level(time, edge, period):
    # odd line nodes fall on the reference's rising edge and rise half a period later
    late = time - edge
    late -= period * math.floor(late / period)
    return 1 if late >= 0.5 * period else 0


@njit(cache=True)
def cosine_turns(phase):
    """cos(2 pi phase) within 3e-5, folded onto a quarter turn.

    It stands in for math.cos, which took a third of the time of an edge.
    """
    turn = abs(phase - math.floor(phase + 0.5))
    sign = 1.0
    if turn > 0.25:
        turn = 0.5 - turn
        sign = -1.0
    x = 2 * math.pi * turn
    x2 = x * x
    return sign * (1.0 + x2 * (-0.5 + x2 * (1.0 / 24 + x2 * (-1.0 / 720 + x2 * (1.0 / 40320)))))


@njit(cache=True)
def ramp_factor(pf, time):
    """Helper frequency over its settled value at `time` on its start-up ramp; ends the ramp after its last knot."""
    last = P_RAMP_TIME + RAMP_KNOTS - 1
    if time >= pf[last]:
        pf[P_RAMP_ON] = 0.0
        return 1.0
    if time <= pf[P_RAMP_TIME]:
        return 1.0 + 1e-6 * pf[P_RAMP_PPM]
    k = 1
    while pf[P_RAMP_TIME + k] < time:
        k += 1
    t0 = pf[P_RAMP_TIME + k - 1]
    share = (time - t0) / (pf[P_RAMP_TIME + k] - t0)
    ppm = pf[P_RAMP_PPM + k - 1] + share * (pf[P_RAMP_PPM + k] - pf[P_RAMP_PPM + k - 1])
    return 1.0 + 1e-6 * ppm


@njit(cache=True)
def helper_level(phase):
    return 1 if phase - math.floor(phase) < 0.5 else 0


@njit(cache=True)
def feedback_error(sf, edge, line, harmonic, period):
    # ph8 now carries the reference edge launched `harmonic` edges ago
    if harmonic <= HISTORY:
        return sf[S_EDGES + harmonic - 1] + line - edge
    return line - harmonic * period


@njit(cache=True)
def line_sums(band, ctl, pf, ratio, sums):
    # band and codes hold for a whole clk_cal cycle, so each edge needs only
    # the delay curve and these sums to place any line tap
    sums[0] = 0.0
    sums[9] = 0.0
    sums[18] = 0.0
    for k in range(8):
        code = ctl[C_TRIM + k]
        low = ratio[band, 0, k, code]
        sums[k + 1] = sums[k] + low + pf[P_MISMATCH + k]
        sums[10 + k] = sums[9 + k] + ratio[band, 1, k, code] - low
        sums[19 + k] = sums[18 + k] + pf[P_EXTRA + k]


@njit(cache=True)
def line_tap(j, base, share, sums):
    """Delay from ph0 to line tap j (0 to 8)."""
    return base * (sums[j] + share * sums[9 + j]) + sums[18 + j]


@njit(cache=True)
def threshold_share(vctrl, pf):
    share = (vctrl - pf[P_TRIM_V0]) / (pf[P_TRIM_V1] - pf[P_TRIM_V0])
    return min(max(share, 0.0), 1.0)


@njit(cache=True)
def tap_time(tap, base, share, sums, pf, period):
    # tap 0 is the previous cycle's tap 8
    if tap == 0:
        return line_tap(8, base, share, sums) + pf[P_LANE + 7] + pf[P_MEASURE + 7] - period
    return line_tap(tap, base, share, sums) + pf[P_LANE + tap - 1] + pf[P_MEASURE + tap - 1]


@njit(cache=True)
def advance(pf, table, ratio, sf, si, ctl, noise, trace):
    """Run the plant up to the next clk_cal edge (eight helper cycles)."""
    period = sf[S_PERIOD]
    band = ctl[C_BAND]
    sums = sf[S_SUMS:S_SUMS + 27]
    line_sums(band, ctl, pf, ratio, sums)
    step_sigma = pf[P_JITTER_WINDOW] * math.sqrt(period / pf[P_WINDOW])

    if ctl[C_CLR] != 0:
        si[I_COUNT] = 0
        si[I_OVF] = 0
    if ctl[C_PRE] != 0:
        sf[S_VCTRL] = pf[P_VPRE]
    if ctl[C_PD_EN] == 0:
        si[I_PD_ACTIVE] = 0

    while si[I_REF_ON] != 0:
        edge = sf[S_NEXT_REF]
        if sf[S_HPHASE] + sf[S_HFREQ_PULLED] * (edge - sf[S_HTIME]) >= sf[S_CAL_PHASE]:
            break

        # line delay for this edge
        base = interpolate(sf[S_VCTRL], table, 1 + band)
        share = threshold_share(sf[S_VCTRL], pf)
        line = line_tap(8, base, share, sums)

        # phase detector and pump
        if ctl[C_PD_EN] != 0 and ctl[C_PRE] == 0:
            if si[I_PD_ACTIVE] == 0:
                # the first pairing is with the reference edge after the first fb edge
                si[I_PD_ACTIVE] = 1
                si[I_HARMONIC] = max(1, int(math.ceil(line / period)))
            error = feedback_error(sf, edge, line, si[I_HARMONIC], period) + pf[P_PD_OFFSET]
            if error >= period:
                si[I_HARMONIC] += 1
                error -= period
            elif error <= -period and si[I_HARMONIC] > 1:
                si[I_HARMONIC] -= 1
                error += period
            up = max(error, 0.0) + pf[P_RESET]
            down = max(-error, 0.0) + pf[P_RESET]
            scale = interpolate(sf[S_VCTRL], table, ICP_ROW)
            vctrl = sf[S_VCTRL] + scale * (pf[P_ICP_UP] * up - pf[P_ICP_DN] * down) * 1e-3 / pf[P_C_CTRL]
            sf[S_VCTRL] = min(max(vctrl, pf[P_VMIN]), pf[P_VMAX])
            sf[S_ERROR] = error - pf[P_PD_OFFSET]
        else:
            sf[S_ERROR] = feedback_error(sf, edge, line, max(1, int(math.floor(line / period + 0.5))), period)
        if si[I_TRACE] < trace.size:
            trace[si[I_TRACE]] = sf[S_ERROR]
            si[I_TRACE] += 1

        # lock detector, sampled at ph8's rise
        offset = feedback_error(sf, edge, line, max(1, int(math.floor(line / period + 0.5))), period)
        si[I_LOCK] = 1 if abs(offset) < period / 16 else 0
        si[I_LATE] = 1 if offset > 0 else 0
        si[I_ORDER1] = odd_stage_level(line, line_tap(3, base, share, sums), period)
        si[I_ORDER0] = odd_stage_level(line, line_tap(5, base, share, sums), period)

        # counter and ref/64
        si[I_REF_EDGES] += 1
        if ctl[C_WINDOW] != 0 and ctl[C_CLR] == 0:
            si[I_COUNT] += 1
            if si[I_COUNT] >= COUNTER_SIZE:
                si[I_COUNT] -= COUNTER_SIZE
                si[I_OVF] = 1

        # samplers on the far taps
        index = si[I_NOISE]
        if index + NOISE_PER_EDGE > noise.size:
            index = 0
        si[I_NOISE] = index + NOISE_PER_EDGE
        frequency = sf[S_HFREQ]
        if pf[P_RAMP_ON] != 0:
            frequency *= ramp_factor(pf, edge)
        if ctl[C_GATE_EN] != 0:
            # sel = k - 1 puts taps k - 1 and k on A and B, swap exchanges the paths
            tap_a = ctl[C_SEL]
            tap_b = tap_a + 1
            if ctl[C_SWAP] != 0:
                tap_a, tap_b = tap_b, tap_a
            time_a = edge + tap_time(tap_a, base, share, sums, pf, period) + pf[P_SKEW]
            time_b = edge + tap_time(tap_b, base, share, sums, pf, period) + pf[P_SKEW + 1]
            time_a += pf[P_TAP_JITTER] * noise[index + 1]
            time_b += pf[P_TAP_JITTER] * noise[index + 2]
            phase_a = sf[S_HPHASE] + sf[S_HFREQ_PULLED] * (time_a - sf[S_HTIME])
            phase_b = sf[S_HPHASE] + sf[S_HFREQ_PULLED] * (time_b - sf[S_HTIME])
            si[I_A2] = si[I_A1]
            si[I_A1] = helper_level(phase_a)
            si[I_B2] = si[I_B1]
            si[I_B1] = helper_level(phase_b)

            # kickback: measured mean, and a swing with the helper phase at both samplers
            pull = 0.5 * (cosine_turns(phase_a) + cosine_turns(phase_b))
            frequency *= 1.0 + pf[P_PULL_MEAN] + pf[P_PULL_SWING] * pull

        # helper up to this edge, with its accumulated jitter as a random walk
        sf[S_HPHASE] += sf[S_HFREQ_PULLED] * (edge - sf[S_HTIME]) + step_sigma * noise[index] * sf[S_HFREQ]
        sf[S_HTIME] = edge
        sf[S_HFREQ_PULLED] = frequency

        for j in range(HISTORY - 1, 0, -1):
            sf[S_EDGES + j] = sf[S_EDGES + j - 1]
        sf[S_EDGES] = edge
        sf[S_LAST_REF] = edge
        sf[S_NEXT_REF] = edge + period

    # clk_cal edge
    clock = sf[S_HTIME] + (sf[S_CAL_PHASE] - sf[S_HPHASE]) / sf[S_HFREQ_PULLED]
    sf[S_HPHASE] = sf[S_CAL_PHASE]
    sf[S_HTIME] = clock
    sf[S_TIME] = clock
    sf[S_CAL_PHASE] += 8.0

    if ctl[C_PRE] != 0:
        sf[S_VCTRL] = pf[P_VPRE]
    si[I_VWIN_HI] = 1 if sf[S_VCTRL] > pf[P_VWIN_HI] else 0
    si[I_VWIN_LO] = 1 if sf[S_VCTRL] < pf[P_VWIN_LO] else 0


@njit(cache=True)
def lane_spacing(vctrl, band, ctl, pf, table, ratio, period):
    """Far-tap spacings s1..s8 with D at its present value (s1 takes up T - D)."""
    delays = np.empty(8)
    stage_delays(vctrl, band, ctl, pf, table, ratio, delays)
    taps = np.empty(9)
    total = 0.0
    for k in range(8):
        total += delays[k]
        taps[k + 1] = total + pf[P_LANE + k]
    taps[0] = taps[8] - period
    out = np.empty(8)
    for k in range(8):
        out[k] = taps[k + 1] - taps[k]
    return out
