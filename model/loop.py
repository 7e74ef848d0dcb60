"""The controller twin closed around the plant, and the loop's phase-step response."""

import math

import numpy as np
from numba import njit

from . import kernels as K
from .controller import (E_ARM, E_GAP, E_NEXT, E_READ, FE_IDLE, FE_RISE, FE_VWIN_ON, MASK15, TIMER_LIMIT,
                         WAIT_LIMIT, front_end, vwin_window)
from .plant import Plant


# Not cached: numba keys a cache on this file alone, so a cached copy would keep
# stale builds of the plant kernel and the controller's front end it inlines.
@njit
def run_request(pf, table, ratio, sf, si, ctl, noise, trace, fe, depth, sampler, cycles, idle_limit):
    """Plant and controller front end for up to `cycles` cycles with the outputs held.

    Stops after the cycle in which the awaited beat rises (sampler 0 or 1,
    -1 for none) or refdiv has been idle for idle_limit cycles.
    """
    for cycle in range(cycles):
        K.advance(pf, table, ratio, sf, si, ctl, noise, trace)
        refdiv = (si[K.I_REF_EDGES] >> 5) & 1
        front_end(fe, si[K.I_A2], si[K.I_B2], refdiv, depth)
        vwin_window(fe, si[K.I_VWIN_HI], si[K.I_VWIN_LO])
        if sampler >= 0 and fe[FE_RISE + sampler] != 0:
            return cycle + 1
        if fe[FE_IDLE] >= idle_limit:
            return cycle + 1
    return cycles


# Longest wait run in one call. The plant refills its noise between calls and
# keeps a margin of 2^16 draws, which a much longer wait (the power-up wait is
# 65,536 cycles) would run past and then reuse. The logic bench feeds waits in
# the same chunks, so both see the same noise.
WAIT_CHUNK = 1024


# registers of a spacing measurement that run_windows moves, in this order
WINDOW_REGISTERS = ("engine", "timer", "hold", "window", "clr", "acc_operand", "acc_error", "windows_done",
                    "result_count", "result_ovf", "wait_count", "powerup", "sample", "lock_count", "hi_count",
                    "lo_count")
SYNCED = ("lock", "late", "order1", "order0", "hi", "lo")
R_ENGINE, R_TIMER, R_HOLD, R_WINDOW, R_CLR, R_OPERAND, R_ERROR, R_DONE, R_COUNT, R_OVF, R_WAIT, R_POWERUP, \
    R_SAMPLE, R_LOCK, R_HI, R_LO = range(len(WINDOW_REGISTERS))
R_SYNC = len(WINDOW_REGISTERS)   # each synchroniser's first flop, then its second

# constants of one measurement, in this order
W_SWAP, W_WANTED, W_READ_DELAY, W_TIMEOUT, W_IDLE, W_DEBOUNCE, W_MONITOR, W_VWIN_IGNORED, W_SAMPLES, \
    W_THRESHOLD, W_PD, W_POWERUP_LAST = range(12)


# This copies part of the twin's edge, so a change to its engine or monitor must be
# made here too. tests/test_loop_windows.py compares the two cycle by cycle. Not
# cached, for the reason run_request gives.
@njit
def run_windows(pf, table, ratio, sf, si, ctl, noise, trace, fe, regs, const, cycles):
    """brume_ctrl's spacing measurement between two window edges for up to `cycles` cycles.

    This is the twin's CAL_MEASURE edge with the measurement issued, for the
    engine states that chain the windows (arm, gap, read, next) and the LOCKED
    monitor's counters. It stops before an edge that would do anything else:
    the last window's end, a beat timeout, a missing reference, or a monitor
    sample that would fail. Returns the cycles run.
    """
    swap, wanted, read_delay = const[W_SWAP], const[W_WANTED], const[W_READ_DELAY]
    for cycle in range(cycles):
        engine, timer = regs[R_ENGINE], regs[R_TIMER]
        rise_a, rise_b = fe[FE_RISE], fe[FE_RISE + 1]
        rise_k = rise_a if swap else rise_b
        rise_k1 = rise_b if swap else rise_a
        if fe[FE_IDLE] >= const[W_IDLE]:
            return cycle
        if engine != E_ARM and engine != E_GAP and engine != E_READ and engine != E_NEXT:
            return cycle
        if engine != E_READ and timer >= const[W_TIMEOUT]:
            return cycle
        if engine == E_NEXT and rise_k != 0 and ((regs[R_DONE] + 1) & 127) == wanted:
            return cycle
        lock_s, hi_s, lo_s = regs[R_SYNC + 1], regs[R_SYNC + 9], regs[R_SYNC + 11]
        order_s = 2 * regs[R_SYNC + 5] + regs[R_SYNC + 7]
        last_sample = regs[R_SAMPLE] == const[W_SAMPLES] - 1
        if const[W_MONITOR] != 0 and last_sample:
            threshold = const[W_THRESHOLD]
            count = regs[R_LOCK]
            lock_good = (count >= threshold or count == threshold - 1 and lock_s != 0) and order_s == 2
            held_hi = regs[R_HI] >= threshold or regs[R_HI] == threshold - 1 and hi_s != 0
            held_lo = regs[R_LO] >= threshold or regs[R_LO] == threshold - 1 and lo_s != 0
            if not lock_good or const[W_VWIN_IGNORED] == 0 and (held_hi or held_lo):
                return cycle

        # the plant runs on the outputs of the last edge
        ctl[K.C_WINDOW] = regs[R_WINDOW]
        ctl[K.C_CLR] = regs[R_CLR]
        K.advance(pf, table, ratio, sf, si, ctl, noise, trace)
        count_in, ovf_in = si[K.I_COUNT], si[K.I_OVF]
        front_end(fe, si[K.I_A2], si[K.I_B2], (si[K.I_REF_EDGES] >> 5) & 1, const[W_DEBOUNCE])
        fe[FE_VWIN_ON] = const[W_PD]
        vwin_window(fe, si[K.I_VWIN_HI], si[K.I_VWIN_LO])
        inputs = (si[K.I_LOCK], si[K.I_LATE], si[K.I_ORDER1], si[K.I_ORDER0], si[K.I_VWIN_HI], si[K.I_VWIN_LO])
        for k in range(6):
            regs[R_SYNC + 2 * k + 1] = regs[R_SYNC + 2 * k]
            regs[R_SYNC + 2 * k] = inputs[k]

        # engine
        hold = regs[R_HOLD]
        operand = regs[R_OPERAND]
        if timer != TIMER_LIMIT:
            regs[R_TIMER] = timer + 1
        if engine == E_READ and hold != read_delay:
            regs[R_OPERAND] = 4095 if ovf_in != 0 else count_in
        else:
            regs[R_OPERAND] = MASK15 ^ timer
        if engine == E_ARM:
            if rise_k != 0:
                regs[R_ENGINE] = E_GAP
                regs[R_WINDOW] = 1
                regs[R_TIMER] = 0
        elif engine == E_GAP:
            if rise_k1 != 0:
                regs[R_ENGINE] = E_READ
                regs[R_WINDOW] = 0
                regs[R_HOLD] = 0
        elif engine == E_READ:
            regs[R_HOLD] = (hold + 1) & 7
            if hold == read_delay - 1:
                regs[R_COUNT] = count_in
                regs[R_OVF] = ovf_in
                regs[R_CLR] = 1
            elif hold == read_delay:
                regs[R_ENGINE] = E_NEXT
                regs[R_ERROR] = (regs[R_ERROR] + operand) & MASK15
        else:
            regs[R_CLR] = 0
            if rise_k != 0:
                regs[R_DONE] = (regs[R_DONE] + 1) & 127
                regs[R_ERROR] = (regs[R_ERROR] + operand) & MASK15
                regs[R_TIMER] = 0
                regs[R_ENGINE] = E_GAP
                regs[R_WINDOW] = 1

        # monitor and free-running counters
        if const[W_MONITOR] == 0 or last_sample:
            regs[R_SAMPLE] = 0
            regs[R_LOCK] = 0
            regs[R_HI] = 0
            regs[R_LO] = 0
        else:
            regs[R_SAMPLE] += 1
            regs[R_LOCK] += lock_s
            regs[R_HI] += hi_s
            regs[R_LO] += lo_s
        if regs[R_WAIT] != WAIT_LIMIT:
            regs[R_WAIT] += 1
        if regs[R_POWERUP] != const[W_POWERUP_LAST]:
            regs[R_POWERUP] += 1
    return cycles


def measuring(plant, controller):
    """Whether the controller is between window edges of an issued spacing measurement with nothing else due."""
    c = controller
    return (c.state == "CAL_MEASURE" and c.reset_q and c.issued and not c.meas_done and not c.timed_out
            and not c.sum_pending and not c.monitor_failed and not c.cal_req_last and not c.lost
            and c.sync["cal"] == [0, 0] and not plant.cal_req and c.engine in (E_ARM, E_GAP, E_READ, E_NEXT))


def measure_windows(plant, controller, cycles):
    """Run the windows of a spacing measurement in numba and hand the registers back; the cycles run."""
    c, cfg = controller, controller.cfg
    fine = c.bang or c.lsb_stage != 0
    const = np.array([c.second_half, (cfg.bang_windows if fine else cfg.binary_windows) // 2, cfg.read_delay,
                      cfg.beat_timeout, cfg.refdiv_idle, cfg.debounce, c.locked, c.vwin_ignored, cfg.lock_samples,
                      cfg.lock_threshold, c.pd, cfg.powerup_cycles - 1], dtype=np.int64)
    regs = np.array([getattr(c, name) for name in WINDOW_REGISTERS]
                    + [bit for name in SYNCED for bit in c.sync[name]], dtype=np.int64)
    plant.apply(c.out)
    plant.refill()
    done = run_windows(plant.pf, plant.table, plant.ratio, plant.sf, plant.si, plant.ctl, plant.noise,
                       plant.trace, c.fe, regs, const, cycles)
    if done == 0:
        return 0

    # the plant's control vector moved with window and clr, so the next apply writes it whole
    plant.applied = None
    plant.steps += done
    c.cycle += done
    c.inputs = plant.read_inputs()
    values = regs.tolist()
    for name, value in zip(WINDOW_REGISTERS, values):
        setattr(c, name, value)
    for k, name in enumerate(SYNCED):
        c.sync[name] = values[R_SYNC + 2 * k:R_SYNC + 2 * k + 2]
    c.meas_done = 0
    c._outputs()
    c._log()
    c._offer()
    return done


def close(plant, controller, cycles, until=None, batch=True):
    """Run up to `cycles` clk_cal cycles; stop early when until(plant, controller) holds.

    With batch set, a wait with nothing to watch but the beats and refdiv, and
    the windows of a spacing measurement, run inside numba. The result is the
    same cycle for cycle (tests hold the two ways to it). until() must read
    only the controller's state and flags, which hold through both. Returns
    the cycles run.
    """
    ran = 0
    while ran < cycles:
        request = controller.request
        if batch and measuring(plant, controller):
            done = measure_windows(plant, controller, min(cycles - ran, WAIT_CHUNK))
            if done:
                ran += done
                if until is not None and until(plant, controller):
                    return ran
                continue
        if batch and request is not None and controller.monitor is None and not plant.cal_req:
            _, sampler, left = request
            plant.apply(controller.out)
            plant.refill()
            idle_limit = controller.cfg.refdiv_idle if controller.state != "LOST" else 1 << 62
            done = run_request(plant.pf, plant.table, plant.ratio, plant.sf, plant.si, plant.ctl, plant.noise, plant.trace,
                               controller.fe, controller.cfg.debounce, sampler,
                               min(left, cycles - ran, WAIT_CHUNK), idle_limit)
            plant.steps += done
            controller.resume(done, plant.read_inputs())
            ran += done
        else:
            controller.step(plant.step(controller.out))
            ran += 1
        if until is not None and until(plant, controller):
            return ran
    return ran


def calibrated(plant, controller):
    return controller.out["calibrated"] == 1 and controller.out["locked"] == 1


def halted(plant, controller):
    return controller.out["err"] == 1


def hold_lock(plant, band, cycles):
    """Close the DLL alone (no controller) in `band` from the preset."""
    outputs = {"band": band, "trim": plant.trim_bus_mid, "hband": plant.codes[0], "hcode": plant.codes[1],
               "sel": 0, "swap": 0, "window": 0, "clr": 0, "pre": 1, "pd_en": 0, "gate_en": 0}
    plant.step(outputs)
    outputs.update(pre=0, pd_en=1)
    for _ in range(cycles):
        plant.step(outputs)
    return outputs


def phase_step_response(params, f_ghz, band, step_ps, edges=400, settle=200):
    """Line error at the detector, edge by edge, after the reference steps late by step_ps.

    The model has neither noise nor mismatch here. Returns the error in ps
    (static error removed), the time from 90 % back to 10 % of the peak and the time
    constant fitted to the decay, both in ns.
    """
    plant = Plant(params, seed=0, f_ghz=f_ghz, mismatch=False, noise=False)
    outputs = hold_lock(plant, band, settle)
    static = plant.line_error_ps
    plant.record(edges)
    plant.phase_step(step_ps)
    while plant.recorded().size < edges:
        plant.step(outputs)
    error = plant.recorded() - static

    # after the one-cycle kick, the line's own error decays back to zero
    period_ns = 1 / f_ghz
    tail = error[1:]
    peak = tail[np.argmax(np.abs(tail))]
    if abs(peak) < 1e-6 * abs(step_ps):
        # vctrl held at a rail: the kick passes and the line never moves
        raise RuntimeError(f"the line does not answer the step in band {band}")
    start = int(np.argmax(np.abs(tail) >= 0.9 * abs(peak)))
    below = np.nonzero(np.abs(tail[start:]) <= 0.1 * abs(peak))[0]
    if below.size == 0:
        raise RuntimeError("the line did not settle to 10 % within the recorded edges")
    recovery_ns = below[0] * period_ns
    fit = np.nonzero(np.abs(tail) > 0.01 * abs(peak))[0]
    fit = fit[fit >= start]
    slope = np.polyfit(fit, np.log(np.abs(tail[fit])), 1)[0]
    tau_ns = -period_ns / slope if slope < 0 else math.inf
    return error, recovery_ns, tau_ns
