"""brume_ctrl cases, closed around the plant at 4 GHz unless a case says otherwise.

The twin runs beside the RTL on the same inputs in every case, and any
difference in an output or the state fails the case at once.
"""

import dataclasses

import cocotb
import numpy as np

from bench import Bench, calibrated, halted
from model.controller import BINARY_STEPS

LSB_PS = 0.24              # band 0 trim LSB of the placeholder line
WINDOW_PPM = (600, 1200)
STEER_PPM = (800, 1200)    # N_b 833 to 1,250 when STEER lets go
CAL_CYCLES = 700_000       # short and spacing builds, eight bang-bang passes at M = 64 included
PRODUCT_CAL_CYCLES = 2_000_000
STEER_CYCLES = 40_000


async def start(dut, seed, **options):
    bench = Bench(dut, seed, **options)
    await bench.reset()
    return bench


async def calibrate(bench, cycles=CAL_CYCLES):
    await bench.expect(cycles, lambda b: calibrated(b) or halted(b), "calibrated or err")
    assert bench.out["err"] == 0, f"err after {bench.cycle} cycles, trims {bench.trims}"
    bench.dut._log.info("calibrated after %d cycles, trims %s, helper %.0f ppm, spacing errors %s ps",
                        bench.cycle, bench.trims, bench.plant.helper_ppm, bench.spacing_errors().round(2))


def steering_done(bench):
    # the first spacing's second half (swap 1) only comes after STEER has let go
    return bench.out["swap"] == 1 or bench.out["err"] == 1


async def steer_from(dut, ppm, seed, sync_delay=False):
    bench = await start(dut, seed, sync_delay=sync_delay)
    bench.plant.set_helper_offset(ppm)
    await steered(bench, f"first offset {ppm:g} ppm")


async def steered(bench, what):
    await bench.expect(STEER_CYCLES, steering_done, "end of STEER")
    helper = bench.plant.helper_ppm
    bench.dut._log.info("%s: helper at %.0f ppm (true N_b %.0f), codes %d/%d after %d cycles", what, helper,
                        bench.plant.beat_cycles, bench.out["hband"], bench.out["hcode"], bench.cycle)
    assert bench.out["err"] == 0
    assert STEER_PPM[0] <= helper <= STEER_PPM[1], f"helper at {helper:.0f} ppm"


# product M, whole start-ups

async def whole_start_up(dut, seed, params):
    bench = await start(dut, seed=seed, params=params)
    codes = None

    def watch(b):
        nonlocal codes
        if b.out["swap"] == 1 and codes is None:
            codes = (b.out["hband"], b.out["hcode"])
        if codes is not None and (b.out["hband"], b.out["hcode"]) != codes:
            b.dut._log.info("helper moved to %d/%d at cycle %d in %s", b.out["hband"], b.out["hcode"],
                            b.cycle, b.state)
            codes = (b.out["hband"], b.out["hcode"])
        return calibrated(b) or halted(b)

    await bench.expect(PRODUCT_CAL_CYCLES, watch, "calibrated or err")
    assert bench.out["err"] == 0
    errors = bench.spacing_errors()
    dut._log.info("calibrated after %d cycles (%.0f us), trims %s, spacing errors %s ps",
                  bench.cycle, bench.plant.time_ns / 1e3, bench.trims, errors.round(2))
    assert bench.out["gate_en"] == 1 and bench.out["pd_en"] == 1
    assert WINDOW_PPM[0] <= bench.plant.helper_ppm <= WINDOW_PPM[1]
    decisions = bench.replay_twin()
    dut._log.info("the twin alone made the same %d decisions", decisions)
    assert max(abs(errors)) <= 1.5


@cocotb.test()
async def startup_calibrates_at_product_m(dut):
    await whole_start_up(dut, seed=1, params="placeholder")


@cocotb.test()
async def startup_calibrates_on_characterised_tt(dut):
    await whole_start_up(dut, seed=1, params="tt")


# power-up

POWERUP_CYCLES = 1 << 16


def steering(bench):
    return bench.state in ("STEER_FREQ", "STEER_BEAT") or halted(bench)


@cocotb.test()
async def r4_10_steer_waits_after_power_up(dut):
    bench = await start(dut, seed=3)
    seen = []

    def watch(b):
        if not seen or seen[-1][1] != b.state:
            seen.append((b.cycle, b.state))
        return steering(b)

    began = await bench.expect(POWERUP_CYCLES + 1_000, watch, "STEER")
    dut._log.info("states up to STEER %s", seen[:12])
    waited = [cycle for cycle, state in seen if state == "WAIT"]
    # HARMONIC and BAND ran during the wait, and STEER came at its end
    assert waited and waited[0] < POWERUP_CYCLES // 8, f"no band accepted early, states {seen[:12]}"
    assert POWERUP_CYCLES <= began <= POWERUP_CYCLES + 8, f"STEER after {began} cycles"
    assert bench.out["gate_en"] == 1 and bench.out["err"] == 0
    dut._log.info("the twin alone made the same %d decisions", bench.replay_twin())


@cocotb.test()
async def r4_10_return_during_the_wait_steers_at_once(dut):
    bench = await start(dut, seed=4, noise=False)
    await bench.expect(5_000, in_state("WAIT"), "WAIT")
    bench.plant.lose_reference()
    await bench.expect(100, lambda b: b.out["lost"] == 1, "lost")
    await bench.run(200)
    bench.plant.restore_reference()
    back = bench.cycle
    waited = False

    def watch(b):
        nonlocal waited
        waited |= b.state == "WAIT"
        return steering(b)

    await bench.expect(10_000, watch, "STEER after the return")
    dut._log.info("STEER %d cycles after the return, %d after reset release", bench.cycle - back, bench.cycle)
    assert not waited and bench.cycle < POWERUP_CYCLES // 4 and bench.out["err"] == 0


@cocotb.test()
async def r3_8_steer_at_3g383_on_characterised_helper(dut):
    # between two characterised helper bands, where a band jump from mid code ended in err
    bench = await start(dut, seed=81, f_ghz=3.383, params="tt")
    await steered(bench, "3.383 GHz")
    await bench.run(2_000)
    dut._log.info("the twin alone made the same %d decisions", bench.replay_twin())


def helper_at_jitter_limit(params):
    """The characterised helper bands and codes with the jitter over one window at its 2.5 ps ceiling."""
    return dataclasses.replace(params, jitter_ps_window=2.5)


@cocotb.test()
async def r3_8_steer_at_3g383_with_helper_jitter_at_its_limit(dut):
    # the same bands and codes as the characterised case, with a helper inside its jitter ceiling
    bench = await start(dut, seed=81, f_ghz=3.383, params="tt", helper=helper_at_jitter_limit)
    await steered(bench, "3.383 GHz, helper jitter 4.6 ps")
    await bench.run(2_000)


# STEER

@cocotb.test()
async def dr7_steer_from_0ppm(dut):
    await steer_from(dut, 0, seed=11)


@cocotb.test()
async def dr7_steer_from_1ppm(dut):
    await steer_from(dut, 1, seed=12)


@cocotb.test()
async def dr7_steer_from_105ppm(dut):
    await steer_from(dut, 105, seed=13)


@cocotb.test()
async def dr7_steer_from_190ppm(dut):
    await steer_from(dut, 190, seed=14)


@cocotb.test()
async def dr7_steer_from_220ppm(dut):
    await steer_from(dut, 220, seed=15)


@cocotb.test()
async def dr10_steer_from_plus_2p5_percent_sync_delay(dut):
    await steer_from(dut, 25_000, seed=21, sync_delay=True)


@cocotb.test()
async def dr10_steer_from_minus_2p5_percent_sync_delay(dut):
    await steer_from(dut, -25_000, seed=22, sync_delay=True)


@cocotb.test()
async def dr10_steer_from_plus_0p6_percent_sync_delay(dut):
    await steer_from(dut, 6_000, seed=23, sync_delay=True)


@cocotb.test()
async def dr10_steer_from_minus_0p6_percent_sync_delay(dut):
    await steer_from(dut, -6_000, seed=24, sync_delay=True)


def far_side_helper(params):
    """Helper bands 5 % apart, 100 ppm a code, band 8 starting 1,500 ppm and band 7 ending 2,100 ppm
    above 4 GHz, so band 8's search stops near its code 0 and its fine code rails there."""
    codes = np.arange(params.helper_ghz.shape[1])
    bands = np.arange(params.helper_ghz.shape[0])[:, None]
    base_ppm = np.where(bands >= 8, 1500 + (bands - 8) * 50_000, 2100 - 51_100 - (7 - bands) * 50_000)
    return dataclasses.replace(params, helper_ghz=4.0 * (1 + (base_ppm + 100 * codes) * 1e-6))


@cocotb.test()
async def r3_19_window_entered_from_the_far_side(dut):
    bench = await start(dut, seed=82, helper=far_side_helper)
    await steered(bench, "band 8 starting above the window")
    assert bench.out["hband"] == 7
    dut._log.info("the twin alone made the same %d decisions", bench.replay_twin())


@cocotb.test()
async def unreachable_helper_gives_err_without_lock(dut):
    bench = await start(dut, seed=31)
    bench.plant.helper_unreachable(-5000)
    ever_locked = False

    def watch(b):
        nonlocal ever_locked
        ever_locked |= b.out["locked"] == 1 or b.out["calibrated"] == 1
        return halted(b)

    await bench.expect(STEER_CYCLES, watch, "err")
    dut._log.info("err after %d cycles, codes %d/%d", bench.cycle, bench.out["hband"], bench.out["hcode"])
    await bench.run(1000)
    assert bench.out["err"] == 1 and bench.out["locked"] == 0 and not ever_locked


# CAL

BASELINE = {}
IDEAL = dict(seed=42, mismatch=False, noise=False)


async def baseline_trims(dut):
    """Trims of the plain line (no mismatch, noise, extra delay or skew), run once."""
    if "trims" not in BASELINE:
        bench = await start(dut, **IDEAL)
        await calibrate(bench)
        BASELINE["trims"] = bench.trims
    return BASELINE["trims"]


async def moves_from_baseline(dut, change):
    """Each trim's move from the baseline, less the move that all of them share.

    Holding the mean trim at mid-scale leaves the common level free by one code, and
    moving every trim together changes no spacing, so the median move is taken
    off before any one trim is judged.
    """
    reference = await baseline_trims(dut)
    bench = await start(dut, **IDEAL)
    change(bench.plant)
    await calibrate(bench)
    moved = [code - base for code, base in zip(bench.trims, reference)]
    common = int(np.median(moved))
    dut._log.info("baseline %s, moves %s, common %d", reference, moved, common)
    return [m - common for m in moved]


@cocotb.test()
async def dr2_spacing_between_codes_holds_and_cal_ends(dut):
    bench = await start(dut, seed=41, mismatch=False, noise=False)
    bench.plant.set_stage_extra(3, 0.5 * LSB_PS)
    await calibrate(bench)
    errors = bench.spacing_errors()
    assert abs(errors[2]) <= LSB_PS, f"phase 3 off by {errors[2]:.2f} ps"


@cocotb.test()
async def dr4_slow_stage_moves_only_its_own_trim(dut):
    moved = await moves_from_baseline(dut, lambda plant: plant.set_stage_extra(4, 1.5))
    # a higher code adds delay, so a slow stage must come down
    assert moved[3] < -1, f"trim 4 moved {moved[3]}"
    others = [m for k, m in enumerate(moved) if k != 3]
    assert max(abs(m) for m in others) <= 1, f"other trims moved {others}"


@cocotb.test()
async def dr5_sampler_skew_leaves_codes(dut):
    moved = await moves_from_baseline(dut, lambda plant: plant.set_path_skew(2.0, 0.0))
    assert max(abs(m) for m in moved) <= 1


@cocotb.test()
async def pulling_biases_all_spacings_alike(dut):
    moved = await moves_from_baseline(dut, lambda plant: plant.set_pulling(300))
    assert max(abs(m) for m in moved) <= 1


def noisy_helper(params):
    """The placeholder helper with twice its jitter over one window."""
    return dataclasses.replace(params, jitter_ps_window=2 * params.jitter_ps_window)


@cocotb.test()
async def r4_17_noisy_helper_trims_end_on_the_mean_of_four_passes(dut):
    bench = await start(dut, seed=73, helper=noisy_helper)
    passes, last = [], None

    def watch(b):
        nonlocal last
        if b.state == "CAL_NEXT" and b.cycle != last:
            last = b.cycle
            passes.append(b.trims)
        return calibrated(b) or halted(b)

    await bench.expect(CAL_CYCLES, watch, "calibrated or err")
    assert bench.out["err"] == 0, f"err, codes by pass {passes}"
    # the binary passes, then eight bang-bang passes
    assert len(passes) == len(BINARY_STEPS) + 8, f"{len(passes)} passes"
    for codes in passes:
        dut._log.info("codes after a pass %s", codes)

    # A stage that moved the same way in each of the last four passes is still
    # travelling and keeps its code. Every other stage ends on its mean.
    moves = np.sign(np.diff(np.array(passes[-5:]), axis=0))
    travelling = [bool(abs(moves[:, k].sum()) == 4) for k in range(8)]
    means = [(sum(codes) + 2) // 4 for codes in zip(*passes[-4:])]
    expected = [code if moving else mean for code, moving, mean in zip(passes[-1], travelling, means)]
    dut._log.info("final trims %s, travelling %s, spacing errors %s ps", bench.trims, travelling,
                  bench.spacing_errors().round(2))
    assert bench.trims == expected
    # the last reading alone would have left at least one stage elsewhere
    assert bench.trims != passes[-1]
    assert max(abs(bench.spacing_errors())) <= 1.5


@cocotb.test()
async def railed_trim_holds_and_reports(dut):
    # stage 5 slower than every code below mid-scale can take back
    bench = await start(dut, seed=72, mismatch=False, noise=False)
    bench.plant.set_stage_extra(5, 10.0)
    await calibrate(bench)
    assert bench.trims[4] == 0 and bench.out["trim_railed"] == 1


def calibrating(bench):
    return bench.state.startswith("CAL_")


async def calibrated_then_requested(dut, seed):
    bench = await start(dut, seed, noise=False)
    await calibrate(bench)
    bench.plant.request_calibration()
    await bench.expect(100, calibrating, "calibration restarted")
    return bench


async def bang_passes_under_the_lock_flag(bench, what):
    """A requested CAL: the lock flag, calibrated and the gates stay up, no trim jumps, and LOCKED follows."""
    before, largest = bench.trims, 0

    def watch(b):
        nonlocal before, largest
        assert b.out["locked"] == 1 and b.out["calibrated"] == 1 and b.out["gate_en"] == 1, \
            f"{what}: flags dropped in {b.state}"
        assert b.state != "CAL_SET", f"{what}: the LSB measurement ran under the lock flag"
        now = b.trims
        largest = max(largest, max(abs(x - y) for x, y in zip(now, before)))
        before = now
        # A CAL that lost its beat re-steers and is requested again. The twin
        # has already taken the coming edge here, so its own state is read.
        twin = b.twin
        return twin.state == "LOCKED" and not twin.cal_pending or halted(b)

    await bench.expect(CAL_CYCLES, watch, f"LOCKED after {what}", batch=True)
    bench.dut._log.info("%s: largest trim move %d, trims %s, spacing errors %s ps", what, largest, bench.trims,
                        bench.spacing_errors().round(2))
    # one code a pass, or the rounding to the mean of the last four
    assert bench.out["err"] == 0 and largest <= 2, f"{what}: a trim moved {largest} codes at once"


@cocotb.test()
async def cal_request_reruns_calibration(dut):
    bench = await calibrated_then_requested(dut, seed=45)
    await bang_passes_under_the_lock_flag(bench, "cal_req")


# LOCKED

async def relock_after_forced(dut, seed, name, value):
    """Hold one lock-detector output at a failing value, then let it go."""
    bench = await start(dut, seed, noise=False)
    await calibrate(bench)
    trims, band = bench.trims, bench.out["band"]
    bench.force = {name: value}
    await bench.expect(200, lambda b: b.out["locked"] == 0, "locked cleared")
    assert bench.out["gate_en"] == 0
    bench.force = {}
    await bench.expect(20_000, lambda b: b.out["locked"] == 1 or halted(b), "relock")
    assert bench.out["err"] == 0 and bench.out["gate_en"] == 1 and bench.out["calibrated"] == 1
    assert bench.trims == trims and bench.out["band"] == band


def in_state(*names):
    return lambda b: b.state in names or halted(b)


async def forced_relock(bench, what):
    """lock held low: locked must clear, the gates close, and the line relock once it is let go."""
    assert bench.out["locked"] == 1, f"lock flag not set in {bench.state}"
    codes = (bench.out["band"], bench.trims)
    bench.force = {"lock": 0}
    await bench.expect(200, lambda b: b.out["locked"] == 0, f"locked cleared in {what}")
    assert bench.out["gate_en"] == 0
    bench.force = {}
    await bench.expect(200_000, lambda b: calibrated(b) or halted(b), f"relock after {what}")
    assert bench.out["err"] == 0
    bench.dut._log.info("relocked after %s, band and trims %s, now %s", what, codes,
                        (bench.out["band"], bench.trims))


@cocotb.test()
async def r3_10_monitor_in_track(dut):
    bench = await start(dut, seed=54, noise=False)
    await calibrate(bench)
    await bench.expect(6_000, in_state("TRACK"), "TRACK")
    await forced_relock(bench, "TRACK")


@cocotb.test()
async def r3_10_monitor_in_resteer(dut):
    bench = await start(dut, seed=55, noise=False)
    await calibrate(bench)
    bench.plant.set_helper_offset(3000, bench.out["hband"], bench.out["hcode"])
    await bench.expect(6_000, in_state("STEER_FREQ", "STEER_BEAT"), "re-steer from LOCKED")
    await forced_relock(bench, "a re-steer")
    await bench.expect(STEER_CYCLES, lambda b: b.state == "LOCKED" and
                       WINDOW_PPM[0] <= b.plant.helper_ppm <= WINDOW_PPM[1], "helper back in its window",
                       batch=False)


@cocotb.test()
async def r3_10_monitor_in_requested_cal(dut):
    bench = await calibrated_then_requested(dut, seed=56)
    await bench.run(2_000)
    assert bench.state.startswith("CAL_")
    await forced_relock(bench, "a requested CAL")


@cocotb.test()
async def r3_10_cal_request_in_track_is_latched(dut):
    bench = await start(dut, seed=57, noise=False)
    await calibrate(bench)
    await bench.expect(6_000, in_state("TRACK"), "TRACK")
    bench.plant.request_calibration()
    await bench.run(2)
    assert bench.state == "TRACK"
    await bench.expect(2_000, calibrating, "CAL after TRACK")
    await bang_passes_under_the_lock_flag(bench, "cal_req in TRACK")


@cocotb.test()
async def r3_21_flagged_band_kept_is_not_watched(dut):
    # vwin_hi on everywhere: band 0 can go no faster, so BAND keeps it flagged
    bench = await start(dut, seed=58, noise=False)
    bench.force = {"vwin_hi": 1}
    await calibrate(bench)
    assert bench.out["band"] == 0 and bench.twin.band_flagged
    dropped = await bench.run(20_000, lambda b: b.out["locked"] == 0)
    assert dropped is None, f"lock flag cleared after {dropped} cycles on a band kept flagged"


@cocotb.test()
async def r3_21_short_vwin_flag_keeps_lock(dut):
    bench = await start(dut, seed=59, noise=False)
    await calibrate(bench)
    assert not bench.twin.band_flagged
    bench.force = {"vwin_lo": 1}
    dropped = await bench.run(40, lambda b: b.out["locked"] == 0)
    bench.force = {}
    dropped = dropped or await bench.run(500, lambda b: b.out["locked"] == 0)
    assert dropped is None, "a vwin flag shorter than the 64-sample window cleared the lock flag"


@cocotb.test()
async def r3_21_reference_loss_in_locked_keeps_codes(dut):
    # lock falls with the reference, as the lengthening pump makes it do
    bench = await start(dut, seed=64, noise=False)
    await calibrate(bench)
    held = (bench.out["band"], bench.out["trim"], bench.out["hband"], bench.out["hcode"])
    bench.force = {"lock": 0}
    bench.plant.lose_reference()
    await bench.expect(100, lambda b: b.out["lost"] == 1 or b.out["pre"] == 1, "LOST")
    assert bench.out["lost"] == 1 and bench.out["pre"] == 0, "relock from minimum delay instead of LOST"
    await bench.run(200)
    assert (bench.out["band"], bench.out["trim"], bench.out["hband"], bench.out["hcode"]) == held
    bench.force = {}
    bench.plant.restore_reference()
    await bench.expect(5_000, lambda b: b.out["locked"] == 1 or halted(b), "relock")
    assert bench.out["err"] == 0 and (bench.out["band"], bench.out["trim"]) == held[:2]


@cocotb.test()
async def locked_relocks_when_lock_drops(dut):
    await relock_after_forced(dut, 51, "lock", 0)


@cocotb.test()
async def locked_relocks_when_order_reads_harmonic(dut):
    await relock_after_forced(dut, 53, "order", 0b01)


@cocotb.test()
async def locked_moves_band_when_vwin_flags(dut):
    bench = await start(dut, seed=52, noise=False)
    await calibrate(bench)
    band = bench.out["band"]
    bench.plant.set_reference(3.75)
    await bench.expect(2_000, lambda b: b.out["locked"] == 0, "locked cleared")
    await bench.expect(60_000, lambda b: (b.out["locked"] == 1 and b.out["band"] != band
                                           and WINDOW_PPM[0] <= b.plant.helper_ppm <= WINDOW_PPM[1])
                       or halted(b), "relock in another band with the helper in its window", batch=False)
    dut._log.info("band %d -> %d, vctrl %.3f V, helper %.0f ppm", band, bench.out["band"],
                  bench.plant.vctrl, bench.plant.helper_ppm)
    assert bench.out["err"] == 0 and bench.out["calibrated"] == 1


# LOST

async def lose(bench):
    bench.plant.lose_reference()
    await bench.expect(100, lambda b: b.out["lost"] == 1, "lost")
    flagged_ns = bench.plant.time_ns - bench.plant.last_ref_ns
    bench.dut._log.info("loss flagged %.1f ns after the last reference edge", flagged_ns)
    assert flagged_ns <= 64
    assert bench.out["gate_en"] == 0 and bench.out["pd_en"] == 0


@cocotb.test()
async def loss_during_cal_then_full_cal(dut):
    bench = await start(dut, seed=61, noise=False)
    await bench.expect(STEER_CYCLES, steering_done, "CAL")
    await bench.run(3000)
    await lose(bench)
    held = (bench.out["band"], bench.out["trim"], bench.out["hband"], bench.out["hcode"])
    await bench.run(500)
    assert (bench.out["band"], bench.out["trim"], bench.out["hband"], bench.out["hcode"]) == held
    bench.plant.restore_reference()
    await calibrate(bench)


@cocotb.test()
async def loss_at_same_frequency_relocks_on_held_codes(dut):
    bench = await start(dut, seed=62, noise=False)
    await calibrate(bench)
    held = (bench.out["band"], bench.out["trim"])
    await lose(bench)
    await bench.run(200)
    bench.plant.restore_reference()
    back_ns = bench.plant.time_ns
    await bench.expect(5_000, lambda b: b.out["locked"] == 1 or halted(b), "relock")
    relock_us = (bench.plant.time_ns - back_ns) / 1e3
    dut._log.info("relocked %.2f us after the reference came back", relock_us)
    assert bench.out["err"] == 0 and bench.out["calibrated"] == 1
    assert (bench.out["band"], bench.out["trim"]) == held
    assert relock_us <= 2.0


async def return_elsewhere(dut, seed, f_start, f_back):
    """Calibrate at f_start, lose the reference and get it back at f_back; return the bench and the held codes."""
    bench = await start(dut, seed=seed, f_ghz=f_start, noise=False)
    await calibrate(bench)
    band, trims = bench.out["band"], bench.trims
    await lose(bench)
    await bench.run(200)
    bench.plant.restore_reference(f_back)
    await bench.expect(80_000, lambda b: (b.out["locked"] == 1
                                          and WINDOW_PPM[0] <= b.plant.helper_ppm <= WINDOW_PPM[1])
                       or halted(b), f"relock at {f_back} GHz with the helper in its window", batch=False)
    dut._log.info("band %d -> %d after the return at %g GHz, trims %s", band, bench.out["band"], f_back,
                  bench.trims)
    return bench, band, trims


@cocotb.test()
async def loss_returning_at_another_frequency_relocks(dut):
    bench, band, _ = await return_elsewhere(dut, 63, 4.0, 3.6)
    assert bench.out["err"] == 0 and bench.out["band"] != band


@cocotb.test()
async def dr8_loss_at_3g2_returning_at_4g8_relocks(dut):
    # the line now reads D = 2T in the held band, so only a faster band locks
    bench, band, trims = await return_elsewhere(dut, 65, 3.2, 4.8)
    assert bench.out["err"] == 0 and bench.out["calibrated"] == 1
    assert bench.out["band"] < band and bench.trims == trims


# relock and BAND rules

async def lose_and_restore(bench, f_ghz=None):
    await lose(bench)
    await bench.run(200)
    bench.plant.restore_reference(f_ghz)


@cocotb.test()
async def r4_12_relock_in_another_band_recalibrates_under_the_lock_flag(dut):
    # band 0 sits near vwin_lo at 3.75 GHz, so the monitor relocks into band 1
    bench = await start(dut, seed=66, noise=False)
    await calibrate(bench)
    band, trims = bench.out["band"], bench.trims
    bench.plant.set_reference(3.75)
    await bench.expect(2_000, lambda b: b.out["locked"] == 0, "locked cleared")
    await bench.expect(60_000, lambda b: b.out["locked"] == 1 or halted(b), "relock")
    assert bench.out["err"] == 0 and bench.out["band"] != band and bench.trims == trims
    assert bench.out["calibrated"] == 1
    await bench.expect(60_000, calibrating, "requested CAL after the relock")
    await bang_passes_under_the_lock_flag(bench, f"relock from band {band} to {bench.out['band']}")
    assert bench.twin.cal_band == bench.out["band"]


@cocotb.test()
async def r4_18_loss_during_requested_cal_restores_its_trims(dut):
    bench = await start(dut, seed=67, noise=False)
    await calibrate(bench)
    held = bench.trims
    # a stage now slow, so the requested CAL moves its trim
    bench.plant.set_stage_extra(3, 1.5)
    bench.plant.request_calibration()
    await bench.expect(100, calibrating, "requested CAL")
    await bench.expect(CAL_CYCLES, lambda b: b.trims != held or halted(b), "a trim moved")
    dut._log.info("trims %s moved to %s in %s", held, bench.trims, bench.state)
    await lose(bench)
    assert bench.trims == held and bench.out["calibrated"] == 1
    await bench.run(200)
    bench.plant.restore_reference()
    await bench.expect(5_000, lambda b: b.out["locked"] == 1 or halted(b), "relock")
    assert bench.trims == held and bench.out["calibrated"] == 1
    await bench.expect(100, calibrating, "CAL requested again")
    await bang_passes_under_the_lock_flag(bench, "the requested CAL after the loss")
    assert bench.trims[2] < held[2]


def flags_by_band(levels):
    """A force for vwin by band: {band: (input, flagged samples of every 64)}."""
    def force(bench):
        entry = levels.get(bench.out["band"])
        if entry is None:
            return {}
        name, samples = entry
        other = "vwin_lo" if name == "vwin_hi" else "vwin_hi"
        return {name: int(bench.cycle % 64 < samples), other: 0}
    return force


async def band_choice(bench, force, what):
    """Run until the band is accepted (WAIT or STEER) with vwin forced by band; the band kept."""
    def watch(b):
        b.force = force(b)
        return b.state in ("WAIT", "STEER_FREQ") or halted(b)

    await bench.expect(20_000, watch, what)
    bench.force = {}
    assert bench.out["err"] == 0
    return bench.out["band"]


@cocotb.test()
async def r4_13_flagged_band_kept_when_its_neighbour_cannot_lock(dut):
    # At 4.8 GHz bands 0 and 1 lock and band 2 can't. Bands 0 and 1 read
    # vwin_lo, so BAND steps slower, band 2 fails, and band 1 must be kept.
    bench = await start(dut, seed=68, f_ghz=4.8, noise=False)
    band = await band_choice(bench, flags_by_band({0: ("vwin_lo", 64), 1: ("vwin_lo", 64)}), "band accepted")
    dut._log.info("band %d kept, flagged %s", band, bench.twin.band_flagged)
    assert band == 1 and bench.twin.band_flagged
    await calibrate(bench)


@cocotb.test()
async def r4_13_both_neighbours_flagged_keeps_fewer_flagged_samples(dut):
    # band 0 flagged low on 63 of 64 samples, band 1 high on all 64
    bench = await start(dut, seed=69, noise=False)
    band = await band_choice(bench, flags_by_band({0: ("vwin_lo", 63), 1: ("vwin_hi", 64)}), "band accepted")
    assert band == 0 and bench.twin.band_flagged


@cocotb.test()
async def r4_13_return_tries_the_band_toward_the_middle(dut):
    # the start-up keeps band 0 flagged low (60 of 64 against 64 in band 1)
    bench = await start(dut, seed=70, noise=False)
    band = await band_choice(bench, flags_by_band({0: ("vwin_lo", 60), 1: ("vwin_hi", 64)}), "band accepted")
    assert band == 0 and bench.twin.band_flagged
    await calibrate(bench)

    # band 0 still reads low when the reference goes
    low = flags_by_band({0: ("vwin_lo", 60)})

    def flagged(b):
        b.force = low(b)
        return False

    await bench.run(200, flagged)
    assert bench.out["locked"] == 1
    bench.plant.lose_reference()
    await bench.expect(100, lambda b: flagged(b) or b.out["lost"] == 1, "lost")
    bench.force = {}
    await bench.run(200)
    bench.plant.restore_reference()
    back_ns = bench.plant.time_ns
    tried = []

    def watch(b):
        if b.state == "PRE" and not tried:
            tried.append(b.out["band"])
        return b.out["locked"] == 1 or halted(b)

    await bench.expect(5_000, watch, "relock")
    relock_us = (bench.plant.time_ns - back_ns) / 1e3
    dut._log.info("first band tried %s, relocked in band %d after %.2f us", tried, bench.out["band"], relock_us)
    assert tried == [1] and bench.out["band"] == 1 and relock_us <= 2.0
    await bench.expect(60_000, calibrating, "requested CAL after the relock")
    await bang_passes_under_the_lock_flag(bench, "the return into band 1")
