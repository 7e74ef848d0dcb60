"""Cycle-true twin of brume_ctrl, one clk_cal edge a call to step().

Every register of the RTL has its attribute here under the same name, and
step() computes the next value of each from the present ones, as the flops
do. Reads go to self and writes go to a dict that is applied at the end, so
the order of the blocks doesn't matter. The synchronisers, beat filters and
the ref/64 idle counter live in the array fe and are compiled, so that
model.loop can run a wait inside numba and hand back only the cycle count
(resume()). A wait is offered through self.request only where every other
register either holds or counts in closed form.
"""

from dataclasses import dataclass

import numpy as np
from numba import njit

from .params import TRIM_BITS
from .plant import pack_trims

# TRIM_BITS is brume_ctrl's trim width
TRIM_CODES = 1 << TRIM_BITS
TRIM_MID = TRIM_CODES // 2
TRIM_MAX = TRIM_CODES - 1

# binary search from mid-scale in steps of codes/4, codes/8, ... down to 4 codes
BINARY_STEPS = tuple(TRIM_CODES >> k for k in range(2, TRIM_BITS - 1))

STATES = ("PRE", "SETTLE", "CHECK", "STEER_FREQ", "STEER_BEAT", "CAL_SET", "CAL_MEASURE", "CAL_DECIDE",
          "CAL_MEAN", "CAL_NEXT", "LOCKED", "TRACK", "LOST", "RETURN", "ERROR", "WAIT")
PLAN_STATE = {"PRE": "HARMONIC", "SETTLE": "HARMONIC", "CHECK": "HARMONIC", "STEER_FREQ": "STEER",
              "STEER_BEAT": "STEER", "CAL_SET": "CAL", "CAL_MEASURE": "CAL", "CAL_DECIDE": "CAL",
              "CAL_MEAN": "CAL", "CAL_NEXT": "CAL", "LOCKED": "LOCKED", "TRACK": "LOCKED", "LOST": "LOST",
              "RETURN": "LOST", "ERROR": "ERROR", "WAIT": "STEER"}

E_IDLE, E_SETTLE, E_FREQ, E_ARM, E_BEAT, E_GAP, E_READ, E_NEXT = range(8)
OP_FREQ, OP_BEAT, OP_SPACING = range(3)
MOVE_NONE, MOVE_FASTER, MOVE_SLOWER = 0, 1, 2

MASK15 = (1 << 15) - 1
WAIT_LIMIT = 4095
TIMER_LIMIT = 1023
IDLE_LIMIT = 15
BLANK = 16


def signed(value, bits):
    value &= (1 << bits) - 1
    return value - (1 << bits) if value >> (bits - 1) else value


@dataclass
class Config:
    # brume_ctrl's parameters and constants, by their meaning

    # a higher trim code adds delay, a higher helper band or code is faster
    trim_sign: int = 1
    hband_up_is_faster: bool = True

    # after a power-on reset, STEER starts no earlier than this
    powerup_cycles: int = 1 << 16

    # harmonic check and band search
    pre_cycles: int = 32
    settle_cycles: int = 256
    lock_samples: int = 64
    lock_threshold: int = 56
    flag_level: int = 32
    harmonic_tries: int = 12

    # frequency count: 256 clk_cal cycles, nominal 2,048 counts, one count 488 ppm
    count_cycles: int = 256
    count_nominal: int = 2048
    coarse_counts: int = 6
    return_counts: int = 10
    read_delay: int = 4

    # beat
    beat_min: int = 833
    beat_max: int = 1667
    beat_steer_max: int = 1250
    beat_timeout: int = 512
    beat_settle: int = 32
    fine_limit: int = 96
    debounce: int = 3

    # calibration
    binary_steps: tuple = BINARY_STEPS
    binary_windows: int = 64
    bang_windows: int = 128
    bang_passes: int = 8
    mean_passes: int = 4
    lsb_step: int = 8

    # LOCKED and LOST
    track_period: int = 4096
    refdiv_idle: int = 12

    def check(self):
        steps = tuple(self.binary_steps)
        first = TRIM_CODES // 4
        if steps != tuple(first >> k for k in range(len(steps))) or not 1 <= len(steps) <= TRIM_BITS - 1:
            raise ValueError(f"binary_steps {steps}: the RTL halves a step of {first} each pass")
        for name in ("binary_windows", "bang_windows"):
            windows = getattr(self, name)
            if windows < 2 or windows & (windows - 1) or windows > 254:
                raise ValueError(f"{name} = {windows} must be a power of two from 2 to 128")
        if self.binary_windows > self.bang_windows:
            raise ValueError("binary_windows must not exceed bang_windows")
        if not 1 <= self.bang_passes <= 8:
            raise ValueError("bang_passes must be 1 to 8")
        if self.mean_passes != 4 or self.bang_passes < self.mean_passes:
            raise ValueError("the RTL averages the last 4 bang-bang passes, so bang_passes must be 4 or more")
        if self.powerup_cycles < 2 or self.powerup_cycles & (self.powerup_cycles - 1):
            raise ValueError("powerup_cycles must be a power of two")


# front end: synchronisers of beat_a, beat_b and refdiv, two beat filters, ref/64 monitor
FE_META = 0         # first flops, a b refdiv
FE_SYNC = 3         # second flops
FE_LEVEL = 6        # filtered levels, a b
FE_AGREE = 8
FE_BLANK = 10
FE_RISE = 12        # rise flops, a b
FE_LAST = 14        # refdiv_last
FE_IDLE = 15
FE_VWIN_META = 16   # vwin_hi and vwin_lo synchronisers, first flops then second
FE_VWIN_SYNC = 18
FE_VWIN_ON = 20     # pd_en, which the window counter follows
FE_VWIN_SAMPLE = 21
FE_VWIN_COUNT = 22  # hi, lo
FE_LAST_COUNT = 24  # last_hi, last_lo
FE_SIZE = 26


@njit(cache=True)
def front_end(fe, beat_a, beat_b, refdiv, depth):
    """One clk_cal edge of brume_sync, brume_debounce and the idle counter of ref/64."""
    synchronised = (fe[FE_SYNC], fe[FE_SYNC + 1], fe[FE_SYNC + 2])
    fe[FE_SYNC] = fe[FE_META]
    fe[FE_SYNC + 1] = fe[FE_META + 1]
    fe[FE_SYNC + 2] = fe[FE_META + 2]
    fe[FE_META] = beat_a
    fe[FE_META + 1] = beat_b
    fe[FE_META + 2] = refdiv

    for k in range(2):
        fe[FE_RISE + k] = 0
        if fe[FE_BLANK + k] != 0:
            fe[FE_BLANK + k] -= 1
            fe[FE_AGREE + k] = 0
        elif synchronised[k] == fe[FE_LEVEL + k]:
            fe[FE_AGREE + k] = 0
        elif fe[FE_AGREE + k] == depth - 1:
            fe[FE_LEVEL + k] = synchronised[k]
            fe[FE_RISE + k] = synchronised[k]
            fe[FE_AGREE + k] = 0
            fe[FE_BLANK + k] = BLANK
        else:
            fe[FE_AGREE + k] += 1

    if synchronised[2] != fe[FE_LAST]:
        fe[FE_IDLE] = 0
    elif fe[FE_IDLE] != IDLE_LIMIT:
        fe[FE_IDLE] += 1
    fe[FE_LAST] = synchronised[2]


@njit(cache=True)
def vwin_window(fe, vwin_hi, vwin_lo):
    """One clk_cal edge of the vwin window counter, which runs while pd_en is high.

    It keeps the hi and lo counts of its last whole 64-sample window
    (last_hi, last_lo), so that they hold once a loss has dropped pd_en.
    """
    hi_s, lo_s = fe[FE_VWIN_SYNC], fe[FE_VWIN_SYNC + 1]
    fe[FE_VWIN_SYNC] = fe[FE_VWIN_META]
    fe[FE_VWIN_SYNC + 1] = fe[FE_VWIN_META + 1]
    fe[FE_VWIN_META] = vwin_hi
    fe[FE_VWIN_META + 1] = vwin_lo
    if fe[FE_VWIN_ON] == 0:
        fe[FE_VWIN_SAMPLE] = 0
        fe[FE_VWIN_COUNT] = 0
        fe[FE_VWIN_COUNT + 1] = 0
    elif fe[FE_VWIN_SAMPLE] == 63:
        fe[FE_LAST_COUNT] = fe[FE_VWIN_COUNT] + hi_s
        fe[FE_LAST_COUNT + 1] = fe[FE_VWIN_COUNT + 1] + lo_s
        fe[FE_VWIN_SAMPLE] = 0
        fe[FE_VWIN_COUNT] = 0
        fe[FE_VWIN_COUNT + 1] = 0
    else:
        fe[FE_VWIN_SAMPLE] += 1
        fe[FE_VWIN_COUNT] += hi_s
        fe[FE_VWIN_COUNT + 1] += lo_s


class Controller:
    def __init__(self, config=None):
        cfg = self.cfg = config or Config()
        cfg.check()
        self.code_up = MOVE_SLOWER if cfg.trim_sign > 0 else MOVE_FASTER
        self.code_down = MOVE_FASTER if cfg.trim_sign > 0 else MOVE_SLOWER
        self.fine_log_shift = (cfg.bang_windows // cfg.binary_windows).bit_length() - 1
        self.steer_min = cfg.beat_min + cfg.beat_min // 24
        self.steer_max = cfg.beat_steer_max - cfg.beat_steer_max // 12

        self.cycle = 0
        self.inputs = None
        self.fe = np.zeros(FE_SIZE, dtype=np.int64)
        # The bench releases rst_n before the first edge, and the release
        # synchroniser holds every flop one edge longer.
        self.reset_meta, self.reset_q = 1, 0
        self._reset()
        self.history = [(0, "HARMONIC")]
        self.decisions = []
        self._last_entry = None
        self._packed = (None, 0)
        self.out = {}
        self._outputs()
        self._log()
        self.request = None
        self.monitor = None

    def _reset(self):
        # input synchronisers the front end doesn't hold
        self.sync = {name: [0, 0] for name in ("lock", "late", "order1", "order0", "hi", "lo", "cal")}

        # engine
        self.engine = E_IDLE
        self.window = 0
        self.clr = 1
        self.meas_done = 0
        self.timer = 0
        self.hold = 0
        self.lag = 0
        self.lag_seen = 0
        self.timed_out = 0
        self.beat_above = 0
        self.windows_done = 0
        self.result_count = 0
        self.result_ovf = 0
        self.acc_error = 0
        self.acc_operand = 0

        # sequencer
        self.state = "PRE"
        self.issued = 0
        self.last_move = [MOVE_NONE] * 8
        self.move_decided = MOVE_NONE
        self.decide_apply = 0
        self.mean_wait = 0
        self.sum_pending = 0
        self.lsb_stage = 0
        self.trim_held = TRIM_MID
        self.lsb_low = 0
        self.lsb_change = 0
        self.band = 0
        self.hband = 8
        self.hcode = 256
        self.wait_count = 0
        self.tries = 0
        self.previous_band = 0
        self.previous_level = 0
        self.previous_valid = 0
        self.accept_band = 0
        self.search_both = 0
        self.need_steer = 1
        self.vwin_ignored = 0
        self.monitor_failed = 0
        self.step_bit = 256
        self.searching = 0
        self.hband_moved = 0
        self.hband_faster = 0
        self.fine_steps = 0
        self.freq_stored = 0
        self.freq_valid = 0
        self.spacing = 0
        self.second_half = 0
        self.bang = 0
        self.passes = 0
        self.rounds = 0
        self.mean_move = MOVE_NONE
        self.error_sum = 0
        self.travelling = 0
        self.recal = 0
        self.cal_band = 0
        self.powerup = 0
        self.locked = 0
        self.calibrated = 0
        self.lost = 0
        self.err = 0
        self.gate = 0
        self.pd = 0
        self.pre = 1
        self.railed = 0
        self.cal_req_last = 0
        self.cal_pending = 0

        # datapath
        self.band_limit = 0
        self.trim_sum = 8 * TRIM_MID
        self.trims = [TRIM_MID] * 8
        self.trim_total = [0] * 8
        self.trim_start = [TRIM_MID] * 8
        self.error_store = [0] * 8

        # monitor
        self.sample = 0
        self.lock_count = 0
        self.hi_count = 0
        self.lo_count = 0

    # readouts
    @property
    def rtl_state(self):
        return self.state

    @property
    def plan_state(self):
        return PLAN_STATE[self.state]

    @property
    def band_flagged(self):
        """The band was kept although vwin flagged it, so the monitor ignores vwin."""
        return bool(self.vwin_ignored)

    @property
    def equal_band(self):
        return self.band_limit

    @property
    def rise(self):
        return self.fe[FE_RISE:FE_RISE + 2].tolist()

    @property
    def refdiv_idle(self):
        return int(self.fe[FE_IDLE])

    @property
    def last_hi(self):
        return int(self.fe[FE_LAST_COUNT])

    @property
    def last_lo(self):
        return int(self.fe[FE_LAST_COUNT + 1])

    def _outputs(self):
        measuring = self.state == "CAL_MEASURE"
        # the trim list is replaced, never changed in place, whenever a trim is written
        if self.trims is not self._packed[0]:
            self._packed = (self.trims, pack_trims(self.trims))
        self.out.update(band=self.band, trim=self._packed[1], hband=self.hband, hcode=self.hcode,
                        sel=self.spacing if measuring else 0, swap=int(measuring and self.second_half),
                        window=self.window, clr=self.clr, pre=self.pre, pd_en=self.pd, gate_en=self.gate,
                        locked=self.locked, calibrated=self.calibrated, lost=self.lost, err=self.err,
                        trim_railed=int(self.railed != 0))

    def _log(self):
        """Decision log: state, codes and flags whenever one of them changes."""
        out = self.out
        entry = (self.state, self.band, self.hband, self.hcode, out["trim"], self.locked, self.calibrated,
                 self.lost, self.err, out["trim_railed"])
        if entry != self._last_entry:
            self._last_entry = entry
            self.decisions.append((self.cycle, *entry[:4], tuple(self.trims), *entry[5:]))
        plan = PLAN_STATE[self.state]
        if plan != self.history[-1][1]:
            self.history.append((self.cycle, plan))

    # the edge
    def step(self, inputs):
        self.cycle += 1
        self.inputs = inputs
        if not self.reset_q:
            self.reset_q, self.reset_meta = self.reset_meta, 1
        else:
            self._edge(inputs)
        self._outputs()
        self._log()
        self._offer()
        return self.out

    def _edge(self, inputs):
        cfg = self.cfg
        fe = self.fe
        state = self.state
        sync = self.sync
        nx = {}

        # present values of the front end, then its edge
        rise_a, rise_b = int(fe[FE_RISE]), int(fe[FE_RISE + 1])
        idle = int(fe[FE_IDLE])
        refdiv_s, refdiv_last = int(fe[FE_SYNC + 2]), int(fe[FE_LAST])
        last_hi, last_lo = int(fe[FE_LAST_COUNT]), int(fe[FE_LAST_COUNT + 1])
        front_end(fe, inputs["beat_a"], inputs["beat_b"], inputs["refdiv"], cfg.debounce)
        fe[FE_VWIN_ON] = self.pd
        vwin_window(fe, inputs["vwin_hi"], inputs["vwin_lo"])

        lock_s, late_s = sync["lock"][1], sync["late"][1]
        order_s = 2 * sync["order1"][1] + sync["order0"][1]
        hi_s, lo_s, cal_req_s = sync["hi"][1], sync["lo"][1], sync["cal"][1]
        order = inputs["order"]
        for name, value in (("lock", inputs["lock"]), ("late", inputs["late"]), ("order1", order >> 1 & 1),
                            ("order0", order & 1), ("hi", inputs["vwin_hi"]), ("lo", inputs["vwin_lo"]),
                            ("cal", inputs["cal_req"])):
            pair = sync[name]
            pair[1], pair[0] = pair[0], int(value)

        ref_missing = idle >= cfg.refdiv_idle
        ref_toggle = refdiv_s != refdiv_last
        swap = int(state == "CAL_MEASURE" and self.second_half)
        rise_k = rise_a if swap else rise_b
        rise_k1 = rise_b if swap else rise_a

        # combinational
        fine_windows = self.bang or self.lsb_stage != 0
        result_count, result_ovf = self.result_count, self.result_ovf
        freq_slow = result_ovf or result_count > cfg.count_nominal
        freq_close = (not result_ovf and cfg.count_nominal - cfg.coarse_counts <= result_count
                      <= cfg.count_nominal + cfg.coarse_counts)
        search_code = self.hcode if freq_slow else self.hcode & ~self.step_bit & 511
        freq_change = result_count - self.freq_stored
        freq_returned = -cfg.return_counts <= freq_change <= cfg.return_counts

        too_long = self.timed_out or result_ovf or not self.beat_above
        if state == "TRACK":
            beat_long = too_long or result_count > cfg.beat_max
            beat_short = result_count < cfg.beat_min
        else:
            beat_long = too_long or result_count > self.steer_max
            beat_short = result_count < self.steer_min

        acc = signed(self.acc_error, 15)
        error_new = acc if -2048 <= acc <= 2047 else (-2048 if acc < 0 else 2047)
        error_scaled = self.error_store[0] - (self.error_sum >> 3)
        spacing_long = error_scaled > self.band_limit
        spacing_short = error_scaled < -self.band_limit

        trim_sum = self.trim_sum
        mean_wanted = (self.code_down if trim_sum >= 8 * TRIM_MID + 5 else self.code_up if trim_sum <= 8 * TRIM_MID - 5
                       else MOVE_NONE)
        move = MOVE_FASTER if spacing_long else MOVE_SLOWER if spacing_short else MOVE_NONE

        spacing = self.spacing
        if state == "CAL_MEAN":
            step_size = 1
            trim_move = mean_wanted if spacing == 0 else self.mean_move
        else:
            step_size = 1 if self.bang else (TRIM_CODES // 4) >> self.passes
            trim_move = self.move_decided
        trim_now = self.trims[spacing]
        trim_next = trim_now
        if trim_move == self.code_up:
            trim_next = TRIM_MAX if trim_now > TRIM_MAX - step_size else trim_now + step_size
        elif trim_move == self.code_down:
            trim_next = 0 if trim_now < step_size else trim_now - step_size
        if state == "CAL_MEAN" and trim_now in (0, TRIM_MAX):
            trim_next = trim_now

        threshold = cfg.lock_threshold
        lock_good = ((self.lock_count >= threshold or self.lock_count == threshold - 1 and lock_s)
                     and order_s == 2)
        flag = cfg.flag_level
        flag_hi = self.hi_count >= flag or self.hi_count == flag - 1 and hi_s
        flag_lo = self.lo_count >= flag or self.lo_count == flag - 1 and lo_s
        # whole 64-sample counts, so that 63 and 64 flagged samples differ
        hi_total, lo_total = self.hi_count + hi_s, self.lo_count + lo_s
        flag_level = hi_total if flag_hi else lo_total
        held_hi = self.hi_count >= threshold or self.hi_count == threshold - 1 and hi_s
        held_lo = self.lo_count >= threshold or self.lo_count == threshold - 1 and lo_s
        monitor_bad = not lock_good or not self.vwin_ignored and (held_hi or held_lo)
        trim_at_rail = (trim_move == self.code_up and trim_now == TRIM_MAX
                        or trim_move == self.code_down and trim_now == 0)

        band = self.band
        band_toward_middle = (band - 1 if flag_hi else band + 1) & 3
        bounced = self.previous_valid and self.previous_band == band_toward_middle
        band_flagged = (not self.accept_band and (flag_hi and band != 0 or flag_lo and band != 3)
                        and not (bounced and flag_level <= self.previous_level))

        relock_now = self.monitor_failed and ref_toggle and not ref_missing and state != "ERROR"

        op = OP_BEAT if state in ("STEER_BEAT", "TRACK") else OP_SPACING if state == "CAL_MEASURE" else OP_FREQ
        windows_wanted = (cfg.bang_windows if fine_windows else cfg.binary_windows) // 2
        measuring_states = ("STEER_FREQ", "RETURN", "STEER_BEAT", "TRACK", "CAL_MEASURE")
        meas_start = not self.issued and state in measuring_states
        clear_error = not self.issued and state == "CAL_MEASURE" and not self.second_half
        meas_abort = ref_missing and not self.lost or relock_now

        # engine
        timer = self.timer
        timeout_hit = timer >= cfg.beat_timeout
        engine = self.engine
        nx["meas_done"] = 0
        if timer != TIMER_LIMIT:
            nx["timer"] = timer + 1
        if engine == E_READ and self.hold != cfg.read_delay:
            nx["acc_operand"] = 4095 if inputs["ovf"] else inputs["count"]
        else:
            nx["acc_operand"] = MASK15 ^ timer
        if clear_error:
            nx["acc_error"] = (cfg.bang_windows if fine_windows else cfg.binary_windows) // 8

        if meas_abort:
            nx.update(engine=E_IDLE, window=0, clr=1)
        elif engine == E_IDLE:
            if meas_start:
                nx.update(engine=E_SETTLE, clr=0, timer=0, timed_out=0, lag_seen=0, windows_done=0)
        elif engine == E_SETTLE:
            if op == OP_FREQ:
                nx.update(engine=E_FREQ, window=1, timer=0)
            elif timer >= cfg.beat_settle:
                nx.update(engine=E_ARM, timer=0)
        elif engine == E_FREQ:
            if timer == cfg.count_cycles - 1:
                nx.update(engine=E_READ, window=0, hold=0)
        elif engine == E_ARM:
            if rise_k:
                nx.update(engine=E_BEAT if op == OP_BEAT else E_GAP, window=1, timer=0)
            elif timeout_hit:
                nx.update(engine=E_READ, timed_out=1, hold=0)
        elif engine == E_BEAT:
            if rise_k1 and not self.lag_seen:
                nx.update(lag=timer, lag_seen=1)
            if rise_k or timeout_hit:
                nx.update(engine=E_READ, window=0, timed_out=int(not rise_k), hold=0,
                          beat_above=int(bool(self.lag_seen) and self.lag < timer >> 1))
        elif engine == E_GAP:
            if rise_k1 or timeout_hit:
                nx.update(engine=E_READ, window=0, timed_out=int(not rise_k1), hold=0)
        elif engine == E_READ:
            nx["hold"] = (self.hold + 1) & 7
            if self.hold == cfg.read_delay - 1:
                nx.update(result_count=inputs["count"], result_ovf=inputs["ovf"], clr=1)
                if op != OP_SPACING or self.timed_out:
                    nx.update(engine=E_IDLE, meas_done=1)
            elif self.hold == cfg.read_delay:
                nx.update(engine=E_NEXT, acc_error=(self.acc_error + self.acc_operand) & MASK15)
        elif engine == E_NEXT:
            nx["clr"] = 0
            if rise_k:
                done = (self.windows_done + 1) & 127
                nx.update(acc_error=(self.acc_error + self.acc_operand) & MASK15, windows_done=done, timer=0)
                if done == windows_wanted:
                    nx.update(engine=E_IDLE, clr=1, meas_done=1)
                else:
                    nx.update(engine=E_GAP, window=1)
            elif timeout_hit:
                nx.update(engine=E_IDLE, clr=1, timed_out=1, meas_done=1)

        # equal band, trims, error store
        change = signed(self.lsb_change, 16)
        size = abs(change) & 0xFFFF
        band_fine = ((size >> 5) + (size >> 8)) & 2047
        nx["band_limit"] = band_fine if self.bang else band_fine >> self.fine_log_shift

        trim_write = ((state == "CAL_DECIDE" and self.decide_apply or state == "CAL_MEAN" and not self.mean_wait)
                      and not ref_missing)
        loss_now = ref_missing and not self.lost and state != "ERROR"
        restore = self.recal and (loss_now or relock_now)

        # The last four bang-bang passes add up each trim, starting from 2 so
        # that the final shift by two rounds the mean.
        first_mean = cfg.bang_passes - cfg.mean_passes
        totals = [(2 if self.passes == first_mean else total) + code
                  for total, code in zip(self.trim_total, self.trims)]
        cal_finish = state == "CAL_NEXT" and self.bang and self.passes == cfg.bang_passes - 1

        nx["trim_sum"] = sum(self.trims)
        trims = self.trims
        if restore:
            trims = list(self.trim_start)
        elif state == "CAL_SET" and not ref_missing:
            trims = list(trims)
            stage = self.lsb_stage
            trims[0] = (TRIM_MID - cfg.lsb_step if stage == 1 else TRIM_MID + cfg.lsb_step if stage == 2
                        else self.trim_held)
        elif trim_write:
            trims = list(trims)
            trims[spacing] = trim_next
        elif cal_finish and not ref_missing:
            # a stage still travelling keeps its code
            trims = [code if self.travelling >> k & 1 else total >> 2
                     for k, (total, code) in enumerate(zip(totals, self.trims))]
        nx["trims"] = trims

        error_shift = (state == "CAL_DECIDE" and self.decide_apply
                       or state == "CAL_MEASURE" and self.issued and self.meas_done and not self.timed_out
                       and self.second_half and self.lsb_stage == 0)
        if error_shift and not ref_missing:
            store = self.error_store
            nx["error_store"] = store[1:] + [store[0] if state == "CAL_DECIDE" else error_new]

        # monitor
        monitor_on = state == "CHECK" or self.locked
        if not monitor_on or self.sample == cfg.lock_samples - 1:
            nx.update(sample=0, lock_count=0, hi_count=0, lo_count=0)
        else:
            nx.update(sample=self.sample + 1, lock_count=self.lock_count + lock_s, hi_count=self.hi_count + hi_s,
                      lo_count=self.lo_count + lo_s)

        # sequencer
        nx["cal_req_last"] = cal_req_s
        if self.locked and self.sample == cfg.lock_samples - 1 and monitor_bad:
            nx["monitor_failed"] = 1
        nx["sum_pending"] = 0
        if self.sum_pending and not self.railed >> (self.spacing - 1 & 7) & 1:
            nx["error_sum"] = signed(self.error_sum + self.error_store[7], 15)
        if self.wait_count != WAIT_LIMIT:
            nx["wait_count"] = self.wait_count + 1
        if self.powerup != cfg.powerup_cycles - 1:
            nx["powerup"] = self.powerup + 1

        # A requested CAL cut short goes back to the trims it started from and
        # is requested again.
        if restore:
            nx.update(recal=0, cal_pending=1)

        if loss_now:
            nx.update(state="LOST", lost=1, locked=0, gate=0, pd=0, pre=0, issued=0, monitor_failed=0)
        elif relock_now:
            nx.update(locked=0, monitor_failed=0, issued=0, need_steer=0, search_both=1, tries=0, accept_band=0,
                      previous_valid=0)
            self._enter_pre(nx)
        else:
            self._sequence(nx, state, locals())

        if cal_req_s and not self.cal_req_last:
            nx["cal_pending"] = 1

        self.__dict__.update(nx)

    # common entries
    def _enter_locked(self, nx):
        nx.update(state="LOCKED", locked=1, gate=1, wait_count=0)

    def _enter_steer(self, nx):
        nx.update(state="STEER_FREQ", gate=1, searching=0, hband_moved=0)

    def _enter_pre(self, nx):
        nx.update(state="PRE", gate=0, wait_count=0)

    def _enter_cal(self, nx):
        nx.update(state="CAL_SET", lsb_stage=1, spacing=0, second_half=0, passes=0, bang=0, travelling=0, railed=0,
                  cal_pending=0, error_sum=0, last_move=[MOVE_NONE] * 8, recal=0)
        if self.lsb_stage == 0:
            nx["trim_held"] = self.trims[0]

    def _enter_recal(self, nx):
        nx.update(state="CAL_MEASURE", spacing=0, second_half=0, passes=0, bang=1, travelling=0, railed=0,
                  cal_pending=0, error_sum=0, last_move=[MOVE_NONE] * 8, recal=1, trim_start=list(self.trims))

    def _move_hband(self, nx, faster):
        up = faster == self.cfg.hband_up_is_faster
        stuck = self.hband_moved and faster != self.hband_faster or (self.hband == 15 if up else self.hband == 0)
        if stuck:
            nx["state"] = "ERROR"
        else:
            nx.update(hband=self.hband + 1 if up else self.hband - 1, hband_moved=1, hband_faster=int(faster),
                      hcode=256, step_bit=256, searching=1, state="STEER_FREQ")

    def _sequence(self, nx, state, c):
        cfg = self.cfg
        meas_done = self.meas_done

        if state == "PRE":
            nx.update(pre=1, pd=0)
            if self.wait_count >= cfg.pre_cycles - 1:
                nx.update(state="SETTLE", pre=0, pd=1, wait_count=0)

        elif state == "SETTLE":
            if self.wait_count >= cfg.settle_cycles - 1:
                nx["state"] = "CHECK"

        elif state == "CHECK":
            if self.sample == cfg.lock_samples - 1:
                band = self.band
                last_try = self.tries == cfg.harmonic_tries - 1
                if not c["lock_good"]:
                    nx.update(need_steer=int(self.need_steer or self.search_both), tries=(self.tries + 1) & 15)
                    self._enter_pre(nx)
                    if last_try:
                        nx["state"] = "ERROR"
                    elif self.previous_valid:
                        # the neighbour toward the middle doesn't lock, so the flagged band stays
                        nx.update(band=self.previous_band, accept_band=1, previous_valid=0)
                    elif not self.search_both:
                        if band == 3:
                            nx["state"] = "ERROR"
                        else:
                            nx["band"] = band + 1
                    # a line at D = 2T reads early, so order overrides late there
                    elif c["late_s"] or c["order_s"] == 1:
                        nx["band"] = 1 if band == 0 else band - 1
                    else:
                        nx["band"] = 2 if band == 3 else band + 1
                elif c["band_flagged"]:
                    nx["tries"] = (self.tries + 1) & 15
                    self._enter_pre(nx)
                    if last_try:
                        nx["state"] = "ERROR"
                    elif c["bounced"]:
                        nx.update(band=self.previous_band, accept_band=1, previous_valid=0)
                    else:
                        nx.update(previous_band=band, previous_level=c["flag_level"], previous_valid=1,
                                  band=c["band_toward_middle"])
                else:
                    nx.update(accept_band=0, previous_valid=0, vwin_ignored=int(c["flag_hi"] or c["flag_lo"]),
                              tries=0)
                    # the trims belong to the band they were calibrated in
                    if self.calibrated and band != self.cal_band:
                        nx["cal_pending"] = 1
                    if self.calibrated and not self.need_steer:
                        self._enter_locked(nx)
                    elif self.search_both or self.powerup == cfg.powerup_cycles - 1:
                        self._enter_steer(nx)
                    else:
                        nx["state"] = "WAIT"

        elif state == "WAIT":
            if self.powerup == cfg.powerup_cycles - 1:
                self._enter_steer(nx)

        elif state == "STEER_FREQ":
            if not self.issued:
                nx["issued"] = 1
            elif meas_done:
                nx.update(issued=0, freq_stored=self.result_count, freq_valid=int(not self.result_ovf))
                search_code = c["search_code"]
                if c["freq_close"]:
                    nx.update(state="STEER_BEAT", fine_steps=0)
                elif not self.searching:
                    nx.update(searching=1, hcode=256, step_bit=256)
                elif self.step_bit == 1:
                    if search_code in (0, 511):
                        self._move_hband(nx, search_code != 0)
                    else:
                        nx.update(hcode=search_code, state="STEER_BEAT", fine_steps=0)
                else:
                    nx.update(hcode=search_code | self.step_bit >> 1, step_bit=self.step_bit >> 1)

        elif state == "STEER_BEAT":
            if not self.issued:
                nx["issued"] = 1
            elif meas_done:
                nx.update(issued=0, fine_steps=(self.fine_steps + 1) & 127)
                beat_long = c["beat_long"]
                if not beat_long and not c["beat_short"]:
                    if self.calibrated:
                        self._enter_locked(nx)
                    else:
                        self._enter_cal(nx)
                elif self.fine_steps == cfg.fine_limit - 1:
                    nx["state"] = "ERROR"
                elif beat_long and self.hcode == 511 or not beat_long and self.hcode == 0:
                    self._move_hband(nx, bool(beat_long))
                else:
                    nx["hcode"] = self.hcode + 1 if beat_long else self.hcode - 1

        elif state == "CAL_SET":
            nx["state"] = "CAL_MEASURE"
            if self.lsb_stage == 3:
                nx["lsb_stage"] = 0

        elif state == "CAL_MEASURE":
            if not self.issued:
                nx["issued"] = 1
            elif meas_done:
                nx["issued"] = 0
                if self.timed_out:
                    # the helper left its window, or the reference moved
                    self._enter_steer(nx)
                    if self.recal:
                        nx.update(recal=0, cal_pending=1)
                elif not self.second_half:
                    nx["second_half"] = 1
                elif self.lsb_stage != 0:
                    nx.update(second_half=0, state="CAL_SET", lsb_stage=(self.lsb_stage + 1) & 3)
                    if self.lsb_stage == 1:
                        nx["lsb_low"] = signed(self.acc_error, 15)
                    else:
                        nx["lsb_change"] = (signed(self.acc_error, 15) - self.lsb_low) & 0xFFFF
                else:
                    nx.update(second_half=0, sum_pending=1, spacing=(self.spacing + 1) & 7)
                    if self.spacing == 7:
                        nx.update(state="CAL_DECIDE", decide_apply=0)

        elif state == "CAL_DECIDE":
            if not self.decide_apply:
                if not self.sum_pending:
                    nx.update(move_decided=c["move"], decide_apply=1)
            else:
                spacing = self.spacing
                decided = self.move_decided
                last = list(self.last_move)
                last[spacing] = decided
                nx.update(decide_apply=0, last_move=last, spacing=(spacing + 1) & 7)

                # still travelling: moved the same way in each of the last four passes
                moved = decided != MOVE_NONE and not c["trim_at_rail"]
                first_mean = cfg.bang_passes - cfg.mean_passes
                bit = 1 << spacing
                if self.bang and self.passes == first_mean:
                    nx["travelling"] = self.travelling & ~bit | (bit if moved else 0)
                elif self.bang and self.passes > first_mean:
                    keep = moved and decided == self.last_move[spacing]
                    nx["travelling"] = self.travelling & ~bit | (self.travelling & bit if keep else 0)
                if self.bang and c["trim_at_rail"]:
                    nx["railed"] = self.railed | 1 << spacing
                if spacing == 7:
                    nx.update(state="CAL_MEAN", rounds=0, mean_wait=1)

        elif state == "CAL_MEAN":
            if self.mean_wait:
                nx["mean_wait"] = 0
            else:
                spacing = self.spacing
                nx["spacing"] = (spacing + 1) & 7
                if spacing == 7:
                    nx["mean_wait"] = 1
                if spacing == 0:
                    nx.update(mean_move=c["mean_wanted"], rounds=(self.rounds + 1) & 7)
                    if c["mean_wanted"] == MOVE_NONE or self.rounds == 7:
                        nx.update(state="CAL_NEXT", spacing=0)

        elif state == "CAL_NEXT":
            nx.update(error_sum=0, spacing=0, state="CAL_MEASURE")
            binary_passes = len(cfg.binary_steps)
            if not self.bang:
                nx["passes"] = (self.passes + 1) & 7
                if self.passes == binary_passes - 1:
                    nx.update(bang=1, passes=0)
            elif self.passes == cfg.bang_passes - 1:
                # A stage still travelling locks on the codes it has and asks for
                # more passes under the lock flag. It ends on its best code or at
                # a rail, where trim_railed reports it, so it needs no err.
                if self.travelling:
                    if not self.recal:
                        nx.update(calibrated=1, cal_band=self.band)
                    nx.update(cal_pending=1, recal=0)
                    self._enter_locked(nx)
                else:
                    nx.update(calibrated=1, cal_band=self.band, recal=0)
                    self._enter_locked(nx)
            else:
                nx["passes"] = (self.passes + 1) & 7
                if self.passes >= cfg.bang_passes - cfg.mean_passes:
                    nx["trim_total"] = c["totals"]

        elif state == "LOCKED":
            if self.cal_pending:
                self._enter_recal(nx)
            elif self.wait_count == cfg.track_period - 1:
                nx["state"] = "TRACK"

        elif state == "TRACK":
            if not self.issued:
                nx["issued"] = 1
            elif meas_done:
                nx["issued"] = 0
                if not c["beat_long"] and not c["beat_short"]:
                    self._enter_locked(nx)
                else:
                    self._enter_steer(nx)

        elif state == "LOST":
            if c["ref_missing"]:
                nx["wait_count"] = 0
            elif self.wait_count >= 4 * cfg.refdiv_idle:
                nx.update(state="RETURN", lost=0)

        elif state == "RETURN":
            if not self.issued:
                nx["issued"] = 1
            elif meas_done:
                returned = self.freq_valid and not self.result_ovf and c["freq_returned"]
                nx.update(issued=0, tries=0, accept_band=0, previous_valid=0, search_both=1,
                          need_steer=int(not returned))
                band, flag = self.band, cfg.flag_level
                last_hi, last_lo = c["last_hi"], c["last_lo"]
                return_hi = last_hi >= flag and band != 0
                return_lo = last_lo >= flag and band != 3
                if return_hi or return_lo:
                    nx.update(band=band - 1 if return_hi else band + 1, previous_band=band, previous_valid=1,
                              previous_level=last_hi if return_hi else last_lo)
                self._enter_pre(nx)

        elif state == "ERROR":
            nx.update(err=1, locked=0, gate=0)

    # waits served by model.loop
    def _offer(self):
        """Offer the coming edges as one wait where only counters move, else None."""
        self.request = None
        self.fe[FE_VWIN_ON] = self.pd
        monitor_on = self.state == "CHECK" or self.locked
        self.monitor = True if monitor_on else None
        if (monitor_on or not self.reset_q or self.meas_done or self.sum_pending or self.state == "LOST"
                or self.refdiv_idle >= self.cfg.refdiv_idle or self.monitor_failed
                or self.sync["cal"] != [0, 0] or self.cal_req_last or self.fe[FE_RISE] or self.fe[FE_RISE + 1]):
            return
        cfg = self.cfg
        engine, timer = self.engine, self.timer
        swap = self.out["swap"]
        if engine == E_SETTLE and self.state in ("STEER_BEAT", "TRACK", "CAL_MEASURE"):
            left, sampler = cfg.beat_settle - timer, -1
        elif engine == E_FREQ:
            left, sampler = cfg.count_cycles - 1 - timer, -1
        elif engine == E_ARM:
            left, sampler = cfg.beat_timeout - timer, 0 if swap else 1
        elif engine == E_GAP:
            left, sampler = cfg.beat_timeout - timer, 1 if swap else 0
        elif engine == E_NEXT and not self.clr:
            left, sampler = cfg.beat_timeout - timer, 0 if swap else 1
        elif engine == E_IDLE and self.issued == 0 and self.state in ("PRE", "SETTLE") and self.pre == (
                self.state == "PRE") and self.pd == (self.state == "SETTLE"):
            limit = cfg.pre_cycles if self.state == "PRE" else cfg.settle_cycles
            left, sampler = limit - 1 - self.wait_count, -1
        elif engine == E_IDLE and self.issued == 0 and self.state == "WAIT":
            left, sampler = cfg.powerup_cycles - 1 - self.powerup, -1
        elif engine == E_IDLE and self.state == "ERROR" and self.err and not self.gate:
            left, sampler = 1 << 20, -1
        else:
            return
        if left > 1:
            self.request = ("rise" if sampler >= 0 else "cycles", sampler, left)

    def resume(self, cycles, inputs):
        """Take up after model.loop ran `cycles` edges of the offered wait with the outputs held.

        The front end has seen every edge. Counters move in closed form, and
        the synchronisers of lock, late, order and vwin take the last inputs,
        which nothing reads before two more edges have refilled them.
        """
        self.cycle += cycles
        self.inputs = inputs
        before_last = min(self.timer + cycles - 1, TIMER_LIMIT)
        self.timer = min(self.timer + cycles, TIMER_LIMIT)
        self.acc_operand = MASK15 ^ before_last
        self.wait_count = min(self.wait_count + cycles, WAIT_LIMIT)
        self.powerup = min(self.powerup + cycles, self.cfg.powerup_cycles - 1)
        self.trim_sum = sum(self.trims)
        change = abs(signed(self.lsb_change, 16))
        band_fine = ((change >> 5) + (change >> 8)) & 2047
        self.band_limit = band_fine if self.bang else band_fine >> self.fine_log_shift
        self.sample = self.lock_count = self.hi_count = self.lo_count = 0
        order = inputs["order"]
        for name, value in (("lock", inputs["lock"]), ("late", inputs["late"]), ("order1", order >> 1 & 1),
                            ("order0", order & 1), ("hi", inputs["vwin_hi"]), ("lo", inputs["vwin_lo"])):
            self.sync[name] = [int(value), int(value)]
        self._outputs()
        self._offer()
        return self.out
