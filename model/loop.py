"""The controller twin closed around the plant, and the loop's phase-step response."""

import math

import numpy as np
from numba import njit

from . import kernels as K
from .controller import FE_IDLE, FE_RISE, front_end, vwin_window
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


def close(plant, controller, cycles, until=None, batch=True):
    """Run up to `cycles` clk_cal cycles; stop early when until(plant, controller) holds.

    With batch set, a wait with nothing to watch but the beats and refdiv is
    run inside numba. The result is the same cycle for cycle (a test holds the
    two ways to it). Returns the cycles run.
    """
    ran = 0
    while ran < cycles:
        request = controller.request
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
