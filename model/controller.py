"""Cycle-true twin of brume_ctrl, run one clk_cal cycle a call.

Each state is a generator that yields once a clk_cal cycle, so a sequence
reads as it runs. Loss of reference and a failed lock check in LOCKED are
checked in step() every cycle and replace whatever sequence is running.
A long wait yields a request instead, which model.loop may serve many
cycles at once (see resume()).
"""

import math
from dataclasses import dataclass

import numpy as np
from numba import njit

from .plant import pack_trims

TRIM_MID = 16
TRIM_MAX = 31


class Abort(Exception):
    """A measurement saw the helper too close or below the reference."""


@dataclass
class Config:
    # defaults are brume_ctrl's parameters

    # code meanings: a higher trim code adds delay, a higher helper band or code is faster
    trim_sign: int = 1
    hband_up_is_faster: bool = True

    # harmonic check and band search
    pre_cycles: int = 32
    settle_cycles: int = 256
    lock_samples: int = 64
    lock_threshold: int = 56
    vwin_samples: int = 16

    # frequency count: 256 clk_cal cycles, nominal 2048 counts, 1 count = 488 ppm
    count_cycles: int = 256
    count_nominal: int = 2048
    coarse_counts: int = 6          # 0.3 %
    return_counts: int = 10         # 0.5 %
    read_delay: int = 4
    coarse_limit: int = 48
    fine_limit: int = 96
    steer_restarts: int = 3

    # beat window
    beat_min: int = 833
    beat_max: int = 1667
    beat_timeout: int = 512
    # One beat count carries the helper's jitter over a whole beat, about 3 % rms
    # at 600 ppm, so steering stops only 8 % inside the window and tracking
    # steps only outside it.
    beat_accept: tuple = (902, 1528)
    debounce: int = 7

    # calibration
    binary_steps: tuple = (8, 4, 2, 1)
    binary_windows: int = 16       # or one count a binary step
    bang_windows: int = 128
    bang_passes: int = 6
    lsb_windows: int = 128
    lsb_step: int = 8
    cal_restarts: int = 3

    # reference monitor
    refdiv_idle: int = 12


# front-end state: synchroniser flops, de-bounce counters, rises and the refdiv monitor
FE_FIRST = 0        # beat_a, beat_b, refdiv after the first flop
FE_SECOND = 3       # and after the second
FE_LEVEL = 6        # de-bounce counters a, b
FE_OUT = 8          # de-bounced beats a, b
FE_RISE = 10        # a de-bounced beat rose this cycle, a, b
FE_REFDIV = 12
FE_IDLE = 13
FE_TOGGLES = 14
FE_SIZE = 15


@njit(cache=True)
def front_end(fe, beat_a, beat_b, refdiv, depth):
    """One clk_cal cycle of the synchronisers, the beat de-bounce and the refdiv monitor.

    It is compiled so that the closed loop can run long waits without leaving
    numba, and the per-cycle path calls the same code.
    """
    synchronised = (fe[FE_SECOND], fe[FE_SECOND + 1], fe[FE_SECOND + 2])
    for k in range(3):
        fe[FE_SECOND + k] = fe[FE_FIRST + k]
    fe[FE_FIRST] = beat_a
    fe[FE_FIRST + 1] = beat_b
    fe[FE_FIRST + 2] = refdiv

    # saturating up/down counter a beat
    for k in range(2):
        fe[FE_RISE + k] = 0
        if synchronised[k]:
            if fe[FE_LEVEL + k] < depth:
                fe[FE_LEVEL + k] += 1
                if fe[FE_LEVEL + k] == depth and fe[FE_OUT + k] == 0:
                    fe[FE_OUT + k] = 1
                    fe[FE_RISE + k] = 1
        elif fe[FE_LEVEL + k] > 0:
            fe[FE_LEVEL + k] -= 1
            if fe[FE_LEVEL + k] == 0:
                fe[FE_OUT + k] = 0

    if synchronised[2] != fe[FE_REFDIV]:
        fe[FE_REFDIV] = synchronised[2]
        fe[FE_IDLE] = 0
        fe[FE_TOGGLES] += 1
    else:
        fe[FE_IDLE] += 1


class Controller:
    def __init__(self, config=None):
        self.cfg = config or Config()
        self.out = {"band": 0, "trim": pack_trims([TRIM_MID] * 8), "hband": 8, "hcode": 256, "sel": 0,
                    "swap": 0, "window": 0, "clr": 0, "pre": 1, "pd_en": 0, "gate_en": 0, "locked": 0,
                    "calibrated": 0, "lost": 0, "err": 0}
        self.trims = [TRIM_MID] * 8
        self.state = "RESET"
        self.cycle = 0
        self.inputs = None
        self.fe = np.zeros(FE_SIZE, dtype=np.int64)
        self.request = None
        self.monitor = None
        self.cal_done = False
        self.stored_count = None
        self.equal_band = None
        self.cal_request = False
        self.band_flagged = False
        self.history = []
        self.task = self.start_up()

    @property
    def rise(self):
        return self.fe[FE_RISE:FE_RISE + 2].tolist()

    @property
    def refdiv_idle(self):
        return int(self.fe[FE_IDLE])

    @property
    def refdiv_toggles(self):
        return int(self.fe[FE_TOGGLES])

    def loss_pending(self):
        return self.refdiv_idle >= self.cfg.refdiv_idle and self.state != "LOST"

    # the cycle
    def step(self, inputs):
        self.cycle += 1
        self.inputs = inputs
        front_end(self.fe, inputs["beat_a"], inputs["beat_b"], inputs["refdiv"], self.cfg.debounce)
        if inputs["cal_req"]:
            self.cal_request = True

        if self.loss_pending():
            self.task = self.lost()
        elif self.monitor is not None and self._monitor_failed():
            self.task = self.relock()

        self.request = next(self.task)
        return self.out

    def resume(self, cycles, inputs):
        """Take up after the loop has run `cycles` cycles of the pending request in one go.

        The front end has seen every one of them, so only the last cycle's
        checks are left, and the monitor was off throughout.
        """
        self.cycle += cycles
        self.inputs = inputs
        if self.loss_pending():
            self.task = self.lost()
            self.request = next(self.task)
        else:
            self.request = self.task.send(cycles)
        return self.out

    def _enter(self, state):
        self.state = state
        self.history.append((self.cycle, state))

    def _set(self, **values):
        self.out.update(values)

    def _set_trims(self, trims):
        self.trims = [min(max(code, 0), TRIM_MAX) for code in trims]
        self.out["trim"] = pack_trims(self.trims)

    def _halt(self):
        self._set(err=1, locked=0, window=0)
        while True:
            yield

    # small sequences

    # A wait yields a request (kind, sampler, cycles left). The loop may serve it
    # one cycle at a time, or several at once and send back how many ran.
    def wait(self, cycles):
        left = cycles
        while left > 0:
            ran = yield ("cycles", -1, left)
            left -= ran or 1

    def count_frequency(self):
        """Reference cycles over count_cycles clk_cal cycles."""
        self._set(clr=1, window=0)
        yield
        self._set(clr=0, window=1)
        yield from self.wait(self.cfg.count_cycles)
        self._set(window=0)
        count, overflow = yield from self.read_counter()
        return count, overflow

    def read_counter(self):
        yield from self.wait(self.cfg.read_delay)
        count, overflow = self.inputs["count"], self.inputs["ovf"]
        self._set(clr=1)
        yield
        self._set(clr=0)
        return count, overflow

    def wait_rise(self, sampler):
        """Cycles waited for a de-bounced rise of a beat; Abort when it never comes."""
        waited = 0
        while waited < self.cfg.beat_timeout:
            ran = yield ("rise", sampler, self.cfg.beat_timeout - waited)
            waited += ran or 1
            if self.rise[sampler]:
                return waited - 1
        raise Abort("beat missing")

    def lock_check(self):
        lock = order = 0
        for _ in range(self.cfg.lock_samples):
            yield
            lock += self.inputs["lock"]
            order += self.inputs["order"] == 2
        threshold = self.cfg.lock_threshold
        return lock >= threshold and order >= threshold

    def vwin_flags(self):
        high = low = 0
        for _ in range(self.cfg.vwin_samples):
            yield
            high += self.inputs["vwin_hi"]
            low += self.inputs["vwin_lo"]
        return high, low

    # RESET, HARMONIC, BAND
    def start_up(self):
        self._enter("RESET")
        yield from self.wait(self.cfg.pre_cycles)
        band = yield from self.harmonic(range(4))
        if band is None:
            yield from self._halt()
        yield from self.band_select(band)
        yield from self.steer_and_calibrate()

    def try_band(self, band):
        self._set(band=band, pre=1, pd_en=0, gate_en=0)
        yield from self.wait(self.cfg.pre_cycles)
        self._set(pre=0, pd_en=1)
        yield from self.wait(self.cfg.settle_cycles)
        locked = yield from self.lock_check()
        return locked

    def harmonic(self, bands):
        self._enter("HARMONIC")
        for band in bands:
            locked = yield from self.try_band(band)
            if locked:
                return band
        return None

    def band_select(self, band):
        """Step the band until vwin is quiet, else keep the least flagged band."""
        self._enter("BAND")
        flagged = {}
        while True:
            high, low = yield from self.vwin_flags()
            flagged[band] = high + low
            if high + low == 0:
                self.band_flagged = False
                return band
            # vctrl high is the short-delay end, so the line wants a faster band
            following = band - 1 if high > low else band + 1
            if following in flagged or not 0 <= following <= 3:
                break
            locked = yield from self.try_band(following)
            if not locked:
                flagged[following] = 2 * self.cfg.vwin_samples + 1
                break
            band = following
        best = min(flagged, key=lambda b: (flagged[b], b != band))
        if best != self.out["band"]:
            locked = yield from self.try_band(best)
            if not locked:
                yield from self._halt()
        self.band_flagged = True
        return best

    # STEER
    def steer_and_calibrate(self):
        self._set(gate_en=1)
        for _ in range(self.cfg.cal_restarts + 1):
            yield from self.steer()
            if self.cal_done:
                break
            try:
                yield from self.calibrate()
                break
            except Abort:
                continue
        else:
            yield from self._halt()
        yield from self.locked()

    def steer(self):
        self._enter("STEER")
        for _ in range(self.cfg.steer_restarts + 1):
            if not (yield from self.steer_coarse()):
                break
            if (yield from self.steer_fine()):
                self.stored_count, _ = yield from self.count_frequency()
                return
        yield from self._halt()

    def helper_offset(self):
        """Helper above the reference in counts (1 count = 488 ppm); overflow reads as below."""
        count, overflow = yield from self.count_frequency()
        if overflow:
            return -self.cfg.count_nominal
        return self.cfg.count_nominal - count

    def steer_coarse(self):
        """Band with the code mid-scale, then a binary search on the code, until within 0.3 %."""
        cfg = self.cfg
        faster = 1 if cfg.hband_up_is_faster else -1
        self._set(hcode=256)
        visited = set()
        for _ in range(cfg.coarse_limit):
            offset = yield from self.helper_offset()
            if abs(offset) <= cfg.coarse_counts:
                return True
            band = self.out["hband"]
            visited.add(band)
            following = band + faster if offset < 0 else band - faster
            if not 0 <= following <= 15 or following in visited:
                break
            self._set(hband=following)

        step = 128
        for _ in range(cfg.coarse_limit):
            offset = yield from self.helper_offset()
            if abs(offset) <= cfg.coarse_counts:
                return True
            code = self.out["hcode"]
            if step == 0:
                following = self.out["hband"] + (faster if offset < 0 else -faster)
                if (code >= 511 and offset < 0 or code <= 0 and offset > 0) and 0 <= following <= 15:
                    self._set(hband=following, hcode=256)
                else:
                    return False
                step = 128
                continue
            self._set(hcode=min(max(code + (step if offset < 0 else -step), 0), 511))
            step //= 2
        return False

    def beat_and_sign(self, early, late):
        """N_b by the counter between two rises of `late`'s beat, and whether the helper is above.

        late is the sampler on the later tap: with the helper above, its beat
        rises first and the other follows within half a beat.
        """
        self._set(clr=1)
        yield from self.wait_rise(late)
        self._set(clr=0, window=1)
        first = self.cycle
        following = None
        while True:
            yield
            if self.rise[early] and following is None:
                following = self.cycle
            if self.rise[late]:
                break
            if self.cycle - first > self.cfg.beat_timeout:
                self._set(window=0)
                raise Abort("beat missing")
        self._set(window=0)
        last = self.cycle
        count, overflow = yield from self.read_counter()
        above = following is not None and following - first < last - following
        return count, overflow, above

    def steer_fine(self):
        """One code at a time by N_b and its sign until 833 <= N_b <= 1667 with the helper above."""
        cfg = self.cfg
        self._set(sel=0, swap=0)
        for _ in range(cfg.fine_limit):
            try:
                count, overflow, above = yield from self.beat_and_sign(0, 1)
                too_long = overflow or count > cfg.beat_accept[1]
            except Abort:
                too_long, above, count = True, True, 0
            if above and not too_long and count >= cfg.beat_accept[0]:
                return True
            code = self.out["hcode"] + (1 if too_long or not above else -1)
            if not 0 <= code <= 511:
                return False
            self._set(hcode=code)
        return False

    # CAL
    def measure(self, stage, windows):
        """8*sum(S) and sum(N_b) for trim `stage` over `windows` windows, half in each swap order.

        S counts reference cycles from phase k's beat to phase k-1's. N_b
        comes from the clk_cal cycles between phase k's beats: eight helper
        cycles a clk_cal cycle, and a beat holds one helper cycle more than
        reference cycles.
        """
        total_s = total_n = 0
        self._set(sel=stage - 1)
        for swap in (0, 1):
            self._set(swap=swap)
            opening = 1 if swap == 0 else 0
            closing = 1 - opening

            # the first rise after a mux change can be a debounce artefact
            yield from self.wait_rise(opening)
            yield from self.wait_rise(opening)
            opened = self.cycle
            for _ in range(windows // 2):
                self._set(window=1)
                yield from self.wait_rise(closing)
                self._set(window=0)
                count, overflow = yield from self.read_counter()
                yield from self.wait_rise(opening)
                beat = 8 * (self.cycle - opened) - 1
                if overflow or 2 * count > beat:
                    raise Abort("spacing longer than half a beat")
                total_s += count
                total_n += beat
                opened = self.cycle
        return 8 * total_s, total_n

    def measure_pass(self, windows):
        """Each spacing's error (8*sum(S)/sum(N_b) - 1) less the mean of the eight."""
        errors = []
        for stage in range(1, 9):
            eight_s, n = yield from self.measure(stage, windows)
            errors.append(eight_s / n - 1)
        mean = sum(errors) / 8
        return [e - mean for e in errors]

    def measure_lsb(self):
        """Error change a trim code, from stage 1 at 16 - 8 and 16 + 8.

        A step of c codes on stage 1 moves its spacing by 7/8 of c LSB (the
        loop takes 1/8 back from every stage), so the error moves by 7*LSB/T
        a code and the equal band of half an LSB is 4/7 of that.
        """
        cfg = self.cfg
        held = self.trims[0]
        readings = []
        for code in (TRIM_MID - cfg.lsb_step, TRIM_MID + cfg.lsb_step):
            self._set_trims([code] + self.trims[1:])
            eight_s, n = yield from self.measure(1, cfg.lsb_windows)
            readings.append(eight_s / n)
        self._set_trims([held] + self.trims[1:])
        per_code = abs(readings[1] - readings[0]) / (2 * cfg.lsb_step)
        return per_code * 4 / 7

    def decide(self, errors, step, equal):
        """Three-way compare on every stage. Returns each stage's move in codes."""
        moves = []
        for error in errors:
            if error > equal:
                moves.append(-step * self.cfg.trim_sign)        # too long: less delay
            elif error < -equal:
                moves.append(step * self.cfg.trim_sign)
            else:
                moves.append(0)
        self._set_trims([code + move for code, move in zip(self.trims, moves)])
        return moves

    def centre_trims(self):
        shift = math.floor(sum(self.trims) / 8 + 0.5) - TRIM_MID
        if shift:
            self._set_trims([code - shift for code in self.trims])

    def calibrate(self):
        self._enter("CAL")
        self._set(calibrated=0)
        cfg = self.cfg
        equal = yield from self.measure_lsb()
        self.equal_band = equal
        last = [0] * 8
        windows = cfg.binary_windows
        if not isinstance(windows, tuple):
            windows = (windows,) * len(cfg.binary_steps)
        if len(windows) != len(cfg.binary_steps):
            raise ValueError(f"binary_windows {windows} does not match binary_steps {cfg.binary_steps}")
        for step, count in zip(cfg.binary_steps, windows):
            errors = yield from self.measure_pass(count)
            last = [m if m else l for m, l in zip(self.decide(errors, step, equal), last)]
            self.centre_trims()

        settled = [False] * 8
        for _ in range(cfg.bang_passes):
            errors = yield from self.measure_pass(cfg.bang_windows)
            moves = self.decide(errors, 1, equal)
            for k, move in enumerate(moves):
                if move == 0 or move * last[k] < 0:
                    settled[k] = True
                if move:
                    last[k] = move
            self.centre_trims()
            if all(settled):
                self.cal_done = True
                self._set(calibrated=1)
                return
        yield from self._halt()

    # LOCKED and the checks that leave it
    def locked(self):
        self._enter("LOCKED")
        self._set(locked=1, calibrated=1, gate_en=1)
        self.monitor = [0, 0, 0, 0]
        while True:
            if self.cal_request:
                self.cal_request = False
                try:
                    yield from self.calibrate()
                except Abort:
                    yield from self.steer()
                self._enter("LOCKED")
                continue
            try:
                count, overflow, above = yield from self.beat_and_sign(0, 1)
                too_long = overflow or count > self.cfg.beat_max
            except Abort:
                too_long, above, count = True, True, 0
            if too_long or not above:
                self._set(hcode=min(self.out["hcode"] + 1, 511))
            elif count < self.cfg.beat_min:
                self._set(hcode=max(self.out["hcode"] - 1, 0))

    def _monitor_failed(self):
        samples = self.monitor
        samples[0] += 1
        samples[1] += self.inputs["lock"]
        samples[2] += self.inputs["order"] == 2
        samples[3] += self.inputs["vwin_hi"] or self.inputs["vwin_lo"]
        if samples[0] < self.cfg.lock_samples:
            return False
        threshold = self.cfg.lock_threshold
        failed = samples[1] < threshold or samples[2] < threshold
        # a band kept although flagged would relock for ever on its own flag
        if not self.band_flagged:
            failed = failed or samples[3] > samples[0] // 2
        self.monitor = [0, 0, 0, 0]
        if failed:
            self.monitor = None
        return failed

    def relock(self):
        self._set(locked=0, gate_en=0, window=0)
        band = yield from self.harmonic([self.out["band"]] + [b for b in range(4) if b != self.out["band"]])
        if band is None:
            yield from self._halt()
        yield from self.band_select(band)
        yield from self.steer_and_calibrate()

    # LOST
    def lost(self):
        self._enter("LOST")
        self.monitor = None
        self._set(gate_en=0, pd_en=0, window=0, clr=0, locked=0, lost=1)
        toggles = self.refdiv_toggles
        while self.refdiv_toggles < toggles + 2:
            yield
        self._set(lost=0)

        count, _ = yield from self.count_frequency()
        same = self.stored_count is not None and abs(count - self.stored_count) <= self.cfg.return_counts
        band = self.out["band"]
        self._enter("HARMONIC")
        if same and (yield from self.try_band(band)):
            if self.cal_done:
                yield from self.locked()
            yield from self.band_select(band)
            yield from self.steer_and_calibrate()

        # search both ways, led by late
        direction = -1 if self.inputs["late"] else 1
        order = [band] + [band + direction * i for i in range(1, 4)] + [band - direction * i for i in range(1, 4)]
        band = yield from self.harmonic([b for b in order if 0 <= b <= 3])
        if band is None:
            yield from self._halt()
        yield from self.band_select(band)
        yield from self.steer_and_calibrate()
