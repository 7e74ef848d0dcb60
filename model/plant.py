"""Cycle-level plant around brume_ctrl: DLL, far taps, helper, samplers and counter.

    plant = Plant(params, seed)          # params from model.params, None for the placeholder set
    inputs = plant.step(outputs)         # one call per clk_cal cycle

`outputs` holds brume_ctrl's outputs by port name as ints: band, trim (the
40-bit bus, trim k in bits 5k-1..5k-5), hband, hcode, sel, swap, window, clr,
pre, pd_en and gate_en. Others (locked, calibrated, lost, err) may be there
and are ignored. The plant applies them from this clk_cal edge to the next
and returns brume_ctrl's inputs at that next edge: beat_a, beat_b, count,
ovf, lock, late, order (order1 is the MSB), vwin_hi, vwin_lo, refdiv and
cal_req. beat_a, beat_b and refdiv come raw, the controller synchronises
them. Nothing reaches the samplers while gate_en is low, so the beats hold.

One clk_cal cycle is eight helper cycles. The reference edges inside it are
worked one by one in numba (model.kernels.advance): each stage's delay from
the trim table for its own edge and code, scaled onto its band's mid-scale
curve at the present vctrl, plus its seed's measured mismatch; the pump
moving vctrl by Icp*|e|/C_ctrl with e the ph8 edge less the reference edge;
lock, late and order at ph8's rise; the counter and ref/64; and the two
samplers reading the helper at the far taps. The helper's phase is a random
walk scaled to its measured jitter over one spacing window, and the samplers
pull it by the measured mean and swing.

Plant(params, seed, f_ghz=4.0, mismatch=True, noise=True, power_up=False): the
seed picks the characterised mismatch of that seed (seeds past 20 reuse 1 to
20) and draws the mux, sampler and noise values (numpy Generator). mismatch=False
and noise=False give a line with its systematic delays only and a quiet helper.
With power_up the reset release follows a power-up, and the helper follows its
measured start-up ramp from the moment its ring first runs at half speed.
Without it the helper's bias filters have already settled, as after a reset
with the supply up.

Test hooks, each taking effect at the next step:

    set_stage_extra(k, ps)        extra delay of stage k (1..8)
    set_path_skew(a_ps, b_ps)     sampler A and B path offsets (swap cancels them)
    set_helper_offset(ppm, hband=8, hcode=256)
                                  scale the helper so those codes sit ppm above the reference
    helper_unreachable(ppm=-5000) cap the helper at ppm from the reference, whatever its codes
    set_pulling(swing_ppm, mean_ppm=0)
                                  pulling, half its swing over the beat and its mean
    lose_reference()              no more reference edges from now on
    restore_reference(f_ghz=None) reference back, at a new frequency if given
    set_reference(f_ghz)          change the reference frequency now
    phase_step(ps)                delay every later reference edge by ps
    request_calibration()         cal_req high for the next returned cycle
    record(edges), recorded()     keep the detector's phase error edge by edge

Readouts: time_ns, last_ref_ns, vctrl, line_error_ps, helper_ppm,
beat_cycles (true N_b), stage_delays() and tap_spacing() (far-tap spacings
in ps at the lanes, which the mux offsets don't reach).
"""

from operator import itemgetter

import numpy as np

from . import kernels as K
from . import params as parameters

NOISE_BLOCK = 1 << 18
NOISE_MARGIN = 1 << 16   # far more than 1,024 clk_cal cycles use
TRIM_BITS = parameters.TRIM_BITS

# brume_ctrl outputs the plant reads, those from sel on in the order of the control vector
CONTROLS = ("band", "trim", "hband", "hcode", "sel", "swap", "window", "clr", "pre", "pd_en", "gate_en")
CONTROL_VALUES = itemgetter(*CONTROLS)
READOUT = itemgetter(K.I_A2, K.I_B2, K.I_COUNT, K.I_OVF, K.I_LOCK, K.I_LATE, K.I_ORDER1, K.I_ORDER0,
                     K.I_VWIN_HI, K.I_VWIN_LO, K.I_REF_EDGES)


def unpack_trims(bus):
    return [(bus >> (TRIM_BITS * k)) & (parameters.CODES - 1) for k in range(8)]


def pack_trims(trims):
    bus = 0
    for k, code in enumerate(trims):
        bus |= (int(code) & (parameters.CODES - 1)) << (TRIM_BITS * k)
    return bus


class Plant:
    def __init__(self, params=None, seed=1, f_ghz=4.0, mismatch=True, noise=True, power_up=False):
        self.params = params if params is not None else parameters.placeholder()
        p = self.params
        self.rng = np.random.default_rng(seed)
        self.noise_on = noise

        # constants
        self.pf = np.zeros(K.P_SIZE)
        self.pf[K.P_ICP_UP] = p.icp_up_ua
        self.pf[K.P_ICP_DN] = p.icp_dn_ua
        self.pf[K.P_C_CTRL] = p.c_ctrl_ff
        self.pf[K.P_VPRE] = p.vpre_v
        self.pf[K.P_RESET] = p.reset_ps
        self.pf[K.P_PD_OFFSET] = p.pd_offset_ps
        self.pf[K.P_VWIN_LO] = p.vwin_lo
        self.pf[K.P_VWIN_HI] = p.vwin_hi
        self.pf[K.P_VMIN] = p.vctrl[0]
        self.pf[K.P_VMAX] = p.vctrl[-1]
        self.pf[K.P_TRIM_V0:K.P_TRIM_V1 + 1] = p.trim_vctrl
        self.pf[K.P_JITTER_WINDOW] = p.jitter_ps_window if noise else 0.0
        self.pf[K.P_WINDOW] = p.jitter_window_ns * 1e3
        self.pf[K.P_TAP_JITTER] = p.assumed["tap_jitter_ps"] if noise else 0.0
        self.set_pulling(0.5 * p.pull_ppm_beat, p.pull_ppm_mean)
        self.table = np.vstack([p.vctrl, p.delay_ps, p.icp_scale])
        self.ratio = p.trim_ratio()
        self.mismatch = self.pf[K.P_MISMATCH:K.P_MISMATCH + 8]
        self.extra = self.pf[K.P_EXTRA:K.P_EXTRA + 8]
        self.lane = self.pf[K.P_LANE:K.P_LANE + 8]
        self.measure = self.pf[K.P_MEASURE:K.P_MEASURE + 8]
        self.skew = self.pf[K.P_SKEW:K.P_SKEW + 2]

        # Mismatch is the seed's measured far-tap spacing offset, carried by the
        # stage of that spacing as a share of the delay where it was measured.
        self.lane[:] = p.tap_offset_ps["rise"]
        if mismatch:
            measured_at = p.mid_trim_delay(p.mismatch_band, p.mismatch_vctrl)
            self.mismatch[:] = p.spacing_offsets(seed) / measured_at
        draw = (lambda sigma, n: self.rng.normal(0.0, sigma, n)) if mismatch else (lambda sigma, n: np.zeros(n))
        self.measure[:] = draw(p.mux_sigma_ps, 8)
        self.skew[:] = draw(p.assumed["sampler_skew_sigma_ps"], 2)

        # state
        self.sf = np.zeros(K.S_SIZE)
        self.si = np.zeros(K.I_SIZE, dtype=np.int64)
        self.ctl = np.zeros(K.C_SIZE, dtype=np.int64)
        self.ctl[K.C_TRIM:K.C_TRIM + 8] = parameters.TRIM_MID
        self.sf[K.S_PERIOD] = 1e3 / f_ghz
        self._schedule_reference(0.0)
        self.sf[K.S_VCTRL] = p.vpre_v
        self.sf[K.S_CAL_PHASE] = 8.0
        self.si[K.I_REF_ON] = 1
        self.helper_scale = 1.0
        self.helper_cap = None
        self.codes = (8, 256)
        self.applied = None
        self.steps = 0
        self.cal_req = 0
        self.noise = self._draw(NOISE_BLOCK)
        self.trace = np.zeros(0)
        self._set_band(0)
        self._set_helper(*self.codes)
        if power_up:
            self._load_ramp()
        self.sf[K.S_HFREQ_PULLED] = self.sf[K.S_HFREQ] * K.ramp_factor(self.pf, 0.0)

    # internals
    def _draw(self, count):
        if self.noise_on:
            return self.rng.standard_normal(count)
        return np.zeros(count)

    def _set_band(self, band):
        self.ctl[K.C_BAND] = band

    def _set_helper(self, hband, hcode):
        self.codes = (hband, hcode)
        frequency = self.params.helper_ghz[hband, hcode] * self.helper_scale
        if self.helper_cap is not None:
            frequency = min(frequency, self.f_ghz * (1 + self.helper_cap * 1e-6))
        self.sf[K.S_HFREQ] = frequency * 1e-3

    def _load_ramp(self):
        # Knots at offsets falling geometrically to 0.1 ppm, about 30 % apart,
        # so that straight lines between them follow an exponential within
        # about 2 %, and the last knot at the table's end. The plant's time 0
        # is the table's first point.
        p = self.params
        size = np.maximum.accumulate(-p.startup_ppm[::-1])[::-1]
        levels = np.geomspace(max(size[0], 1.0), 0.1, K.RAMP_KNOTS - 1)
        times = np.interp(-levels, -size, p.startup_us)
        times = np.append(np.maximum.accumulate(times), p.startup_us[-1])
        times[1:] = np.maximum(times[1:], times[:-1] + 1e-6)
        self.pf[K.P_RAMP_TIME:K.P_RAMP_TIME + K.RAMP_KNOTS] = (times - p.startup_us[0]) * 1e6
        self.pf[K.P_RAMP_PPM:K.P_RAMP_PPM + K.RAMP_KNOTS] = np.interp(times, p.startup_us, p.startup_ppm)
        self.pf[K.P_RAMP_ON] = 1.0

    def _schedule_reference(self, now):
        # the previous edges are filled in as if the reference had run all along
        period = self.sf[K.S_PERIOD]
        self.sf[K.S_NEXT_REF] = now + period
        for j in range(K.HISTORY):
            self.sf[K.S_EDGES + j] = now - j * period

    # the cycle
    def step(self, outputs):
        self.apply(outputs)
        self.steps += 1
        if not self.steps & 1023:
            self.refill()
        K.advance(self.pf, self.table, self.ratio, self.sf, self.si, self.ctl, self.noise, self.trace)
        return self.read_inputs()

    def apply(self, outputs):
        applied = CONTROL_VALUES(outputs)
        if applied != self.applied:
            self._apply(applied)

    def refill(self):
        # keep the unused tail, so the noise sequence doesn't depend on when we refill
        index = self.si[K.I_NOISE]
        if index > NOISE_BLOCK - NOISE_MARGIN:
            self.noise = np.concatenate([self.noise[index:], self._draw(index)])
            self.si[K.I_NOISE] = 0

    def read_inputs(self):
        a, b, count, overflow, lock, late, order1, order0, high, low, edges = READOUT(self.si.tolist())
        cal_req, self.cal_req = self.cal_req, 0
        return {"beat_a": a, "beat_b": b, "count": count, "ovf": overflow, "lock": lock, "late": late,
                "order": order1 * 2 + order0, "vwin_hi": high, "vwin_lo": low, "refdiv": (edges >> 5) & 1,
                "cal_req": cal_req}

    def _apply(self, applied):
        self.applied = applied
        band, bus, hband, hcode = (int(x) for x in applied[:4])
        if band != self.ctl[K.C_BAND]:
            self._set_band(band)
        self.ctl[K.C_TRIM:K.C_TRIM + 8] = unpack_trims(bus)
        if (hband, hcode) != self.codes:
            self._set_helper(hband, hcode)
        self.ctl[K.C_SEL:K.C_SIZE] = applied[4:]

    # hooks
    def set_stage_extra(self, k, ps):
        self.extra[k - 1] = ps

    def set_path_skew(self, a_ps, b_ps):
        self.skew[:] = (a_ps, b_ps)

    def set_helper_offset(self, ppm, hband=8, hcode=256):
        self.helper_scale = self.f_ghz * (1 + ppm * 1e-6) / self.params.helper_ghz[hband, hcode]
        self._set_helper(*self.codes)

    def helper_unreachable(self, ppm=-5000.0):
        self.helper_cap = ppm
        self._set_helper(*self.codes)

    def set_pulling(self, swing_ppm, mean_ppm=0.0):
        self.pf[K.P_PULL_SWING] = swing_ppm * 1e-6
        self.pf[K.P_PULL_MEAN] = mean_ppm * 1e-6

    def lose_reference(self):
        self.si[K.I_REF_ON] = 0

    def restore_reference(self, f_ghz=None):
        if f_ghz is not None:
            self.sf[K.S_PERIOD] = 1e3 / f_ghz
        self.si[K.I_REF_ON] = 1
        self._schedule_reference(self.sf[K.S_TIME])
        self._set_helper(*self.codes)

    def set_reference(self, f_ghz):
        self.sf[K.S_PERIOD] = 1e3 / f_ghz
        self._set_helper(*self.codes)

    def phase_step(self, ps):
        self.sf[K.S_NEXT_REF] += ps

    def request_calibration(self):
        self.cal_req = 1

    def record(self, edges):
        """Keep the line error D - n*T of the next `edges` reference edges."""
        self.trace = np.zeros(edges)
        self.si[K.I_TRACE] = 0

    def recorded(self):
        return self.trace[:self.si[K.I_TRACE]].copy()

    # readouts
    @property
    def trim_bus_mid(self):
        return pack_trims([parameters.TRIM_MID] * 8)

    @property
    def f_ghz(self):
        return 1e3 / self.sf[K.S_PERIOD]

    @property
    def time_ns(self):
        return self.sf[K.S_TIME] * 1e-3

    @property
    def last_ref_ns(self):
        return self.sf[K.S_LAST_REF] * 1e-3

    @property
    def vctrl(self):
        return float(self.sf[K.S_VCTRL])

    @property
    def line_error_ps(self):
        return float(self.sf[K.S_ERROR])

    @property
    def helper_frequency(self):
        """Helper frequency from its codes and its start-up ramp, without pulling, in cycles a ps."""
        if self.pf[K.P_RAMP_ON] == 0:
            return self.sf[K.S_HFREQ]
        return self.sf[K.S_HFREQ] * K.ramp_factor(self.pf.copy(), self.sf[K.S_TIME])

    @property
    def helper_ppm(self):
        return (self.helper_frequency * self.sf[K.S_PERIOD] - 1) * 1e6

    @property
    def beat_cycles(self):
        epsilon = self.helper_frequency * self.sf[K.S_PERIOD] - 1
        return 1 / epsilon if epsilon != 0 else float("inf")

    def stage_delays(self):
        out = np.empty(8)
        K.stage_delays(self.vctrl, int(self.ctl[K.C_BAND]), self.ctl, self.pf, self.table, self.ratio, out)
        return out

    def tap_spacing(self):
        return K.lane_spacing(self.vctrl, int(self.ctl[K.C_BAND]), self.ctl, self.pf, self.table,
                              self.ratio, self.sf[K.S_PERIOD])
