#!/usr/bin/env python3
"""Whole transistor DLL at 4 GHz, closed from a preset control voltage."""

import argparse
import os
import re
import subprocess
import sys
from pathlib import Path

import numpy as np

import edges
import loopgain
import measure
from ngspice import ROOT, BenchError, Run, check_log, fail, log_problems, report, report_cpu

PERIOD = 250e-12
EDGE = 15e-12
RAMP = 50e-12
START = 150e-12
QUARTER_STAGE = PERIOD / 8 / 4
TRIM = 16
BANDS = (0, 1, 2, 3)

# vwin flags the outer 15 % of vctrl, so a band counts only inside this span
WINDOW = (0.15, 0.85)

RELEASE_AT = 1.0e-9
ENABLE_AT = START + 5.5 * PERIOD
OPEN_STOP = ENABLE_AT
# At ss the loop runs at 0.06 to 0.09 a cycle. With a sink that tracked the line's
# current the error took 31 closed cycles to come within a quarter of the preset's,
# and after 12.5 ns the 16 held cycles no longer fitted.
CLOSE_STOP = 15e-9
# 5 ps stopped on "Timestep too small" at ff whatever the drivers or the method
MAX_STEP = 2.5e-12
HOLD = 16

# The closed run stops early once the last 16 errors are steady. At tt the error
# creeps by 0.13 ps over the last 30 cycles, and a drift of 0.02 ps between the
# halves of the hold stopped the run at 10.5 ns with the static error 0.012 ps short
# of the value at 15 ns.
FIRST_CHECK = 6e-9
CHECK_EVERY = 2 * PERIOD
STEADY_DRIFT = 0.02e-12

# the preset error must land within this share of -T/32
PRESET_TOLERANCE = 0.25

# The search for the preset runs at most four points after the band walk. Its
# first step assumes 600 ps/V, held between 10 and 100 mV. A first step of 60 mV
# whatever the error, then a parabola through points that far apart, took six
# open-loop runs at ss and ff, where the delay bends hard over 60 mV.
SEARCH_POINTS = 4
NOMINAL_GAIN = 600e-12
FIRST_STEP = (0.01, 0.1)

PORTS = ["ref", "vpre", "pre", "pd_en", "gate_en", "band1", "band0"]
PORTS += [f"d{k}_{bit}" for k in range(1, 9) for bit in range(4, -1, -1)]
PORTS += ["vctrl", "lock", "late", "order1", "order0"]
PORTS += [f"tap{k}_{lane}" for k in range(1, 9) for lane in range(1, 5)]
PORTS += ["vdd", "vss"]


def dll_instance(name, nets):
    """One dll with its ports on the nets given, the rest on <name>_<port>."""
    connected = [nets.get(port, f"{name}_{port}") for port in PORTS]
    lines, row = [], f"x{name}"
    for net in connected + ["dll"]:
        if len(row) + len(net) > 100:
            lines.append(row)
            row = "+"
        row += " " + net
    return "\n".join(lines + [row])


def output_loads(prefix):
    """lock, late and order go to the controller's synchronisers, about 1 fF each."""
    return [f"cin_{prefix}{port} {prefix}{port} 0 1f" for port in ("lock", "late", "order1", "order0")]


def static_nets(band):
    """Band and trim inputs tied to the rails, trims at 16 (10000)."""
    nets = {"band1": "vdd" if band & 2 else "0", "band0": "vdd" if band & 1 else "0"}
    for k in range(1, 9):
        for bit in range(5):
            nets[f"d{k}_{bit}"] = "vdd" if (TRIM >> bit) & 1 else "0"
    nets.update(vdd="vdd", vss="0", gate_en="vdd", pre="0")
    return nets


def sources(period=PERIOD):
    return "\n".join([
        # The supply ramps up from 0 V, so no operating point is solved at full
        # supply, where the latches send ngspice into gmin stepping.
        f"vsupply vdd 0 pwl(0 0 {RAMP} {{vdd}})",
        f"vref refsrc 0 pulse(0 {{vdd}} {START} {EDGE} {EDGE} {period / 2 - EDGE} {period})",
    ])


def driver(source, out):
    """Two plain inverters from an ideal source to out, a 1+1 fin into a 2+2 fin.

    Kit inverters stopped the ff transient at a 5 ps step ("Timestep too small" at
    the first inverter's drain), so these are written out with their wire loads.
    """
    return [f"n_{out}_p1 {out}_n {source} vdd vdd pmos_rvt l=20n nfin=1",
            f"n_{out}_n1 {out}_n {source} 0 0 nmos_rvt l=20n nfin=1",
            f"n_{out}_p2 {out} {out}_n vdd vdd pmos_rvt l=20n nfin=2",
            f"n_{out}_n2 {out} {out}_n 0 0 nmos_rvt l=20n nfin=2",
            f"cw_{out}_n {out}_n 0 {{0.15f*wire*cfac}}",
            f"cw_{out} {out} 0 {{0.15f*wire*cfac}}"]


def analysis(stop, step):
    # uic starts every node at 0 V with the supply, which is a true state of the
    # circuit, and skips an operating point that took a minute a deck at ff. KLU
    # lost the operating point of the line decks, but with none to find it gave
    # the same waveforms as the default solver in 12 % less time.
    return [f".tran {step} {stop} 0 {step} uic", ".options method=trap klu"]


def control(table, vectors, stop, step):
    return "\n".join([
        *analysis(stop, step),
        ".control",
        "set wr_singlescale",
        "set wr_vecnames",
        "run",
        f"wrdata {table} {' '.join(vectors)}",
        "echo \"analysis done\"",
        ".endc",
    ])


def open_loop(run, name, points, step):
    """Line delay error (D - T) for each (band, vctrl) point, None if too slow to see.

    vctrl is held by a source on the port with the pump idle (pd_en low), so
    every copy sees the loads it has in the closed loop.
    """
    body = [sources()]
    vectors = []
    for i, (band, vctrl) in enumerate(points):
        nets = static_nets(band)
        nets.update(ref=f"ref{i}", vctrl=f"vc{i}", vpre=f"vc{i}", pd_en="0")
        nets.update({port: f"dll{i}_{port}" for port in ("lock", "late", "order1", "order0")})
        body += [*driver("refsrc", f"ref{i}"), f"vctrl{i} vc{i} 0 {vctrl:.5f}",
                 dll_instance(f"dll{i}", nets), *output_loads(f"dll{i}_")]
        vectors += [f"v(xdll{i}.ph0)", f"v(xdll{i}.l8)"]
    table = f"{name}.txt"
    body.append(control(table, vectors, OPEN_STOP, step))
    run.simulate(run.deck(name, f"* open-loop line delay at {len(points)} points",
                          "\n".join(body), assemblies=("line", "dll")))
    data = measure.read_table(run.folder / table)
    vdd = run.settings["vdd"]
    errors = []
    for i in range(len(points)):
        ph0 = measure.crossings(data["time"], data[f"v(xdll{i}.ph0)"], vdd / 2)
        l8 = measure.crossings(data["time"], data[f"v(xdll{i}.l8)"], vdd / 2)
        # The line is still settling from the supply ramp, so the delay is taken
        # over the same edges as the closed loop's initial error.
        delays = edges.launch_delays(ph0, l8) if l8.size else np.array([])
        arrived = ph0[:delays.size] + delays
        kept = delays[(arrived > RELEASE_AT) & (arrived < ENABLE_AT)]
        errors.append(float(np.mean(kept)) - PERIOD if kept.size else None)
    return errors


def band_errors(run, middle, step):
    """D - T at mid-window for the bands around the one nearest a period.

    The delay grows with the band, so the walk starts at band 2 and stops once
    the error has changed sign or the bands run out. A band too slow to see
    counts as late.
    """
    seen = {}
    band = 2
    while band in BANDS and band not in seen:
        [error] = open_loop(run, f"band{band}", [(band, middle)], step)
        shown = "beyond the run" if error is None else f"{error * 1e12:+.2f} ps"
        print(f"band {band}: D - T {shown} at {middle:.3f} V", file=sys.stderr)
        seen[band] = error
        late = error is None or error > 0
        if any((other is None or other > 0) != late for other in seen.values()):
            break
        band += -1 if late else 1
    seen = {b: error for b, error in seen.items() if error is not None}
    if not seen:
        raise BenchError("no band carries an edge through the line at mid-window")
    return seen


def preset(run, step):
    """Band for 4 GHz, the vctrl that leaves l8 a quarter stage early, and the line gain there.

    The band is the one whose delay at mid-window lies nearest one period. From
    there a step from a nominal gain, then a secant and then parabolas through
    the three points nearest the target are run until one point lies within a
    tenth of a quarter stage. The last parabola gives the preset and the gain.
    """
    vdd = run.settings["vdd"]
    middle = vdd / 2
    seen = band_errors(run, middle, step)
    band = min(seen, key=lambda b: abs(seen[b]))

    target = -QUARTER_STAGE
    points = [(middle, seen[band])]
    for attempt in range(SEARCH_POINTS):
        vctrl = loopgain.next_vctrl(points, target, NOMINAL_GAIN, *FIRST_STEP)
        [error] = open_loop(run, f"preset{attempt + 1}", [(band, vctrl)], step)
        if error is None or any(error == e for _, e in points):
            raise BenchError(f"band {band}: no usable delay at {vctrl:.4f} V")
        print(f"band {band}: D - T {error * 1e12:+.2f} ps at {vctrl:.4f} V", file=sys.stderr)
        points.append((vctrl, error))
        nearest = min(abs(e - target) for _, e in points)
        if len(points) >= 3 and nearest <= QUARTER_STAGE / 10:
            break
    points = sorted(points, key=lambda point: abs(point[1] - target))[:3]
    vctrl, _ = loopgain.parabola_root(points, target)
    if not WINDOW[0] * vdd <= vctrl <= WINDOW[1] * vdd:
        raise BenchError(f"band {band} needs vctrl = {vctrl:.3f} V, outside the control window")
    # the gain at the preset: the points need not reach D = T, and a parabola is only
    # trusted within their span
    return band, vctrl, loopgain.line_gain(points, target)


class Session:
    """ngspice in pipe mode on one deck, so a transient can be paused, read and resumed."""

    PROMPT = re.compile(r"^ngspice \d+ -> ")

    def __init__(self, run, deck):
        self.deck = Path(deck)
        self.log = self.deck.with_suffix(".log")
        self.lines = []
        self.count = 0
        self.process = subprocess.Popen(["ngspice", "-p", self.deck.name], cwd=run.folder, text=True, bufsize=1,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT)

    def send(self, *commands):
        """Run commands and wait for them, failing on any line that voids the run."""
        self.count += 1
        marker = f"commands {self.count} done"
        try:
            self.process.stdin.write("\n".join([*filter(None, commands), f"echo {marker}"]) + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            pass
        while True:
            line = self.process.stdout.readline()
            if not line:
                self.abandon()
                raise BenchError(f"{self.deck.name}: ngspice ended before {marker!r}; see {self.log}")
            self.lines.append(self.PROMPT.sub("", line))
            if line.strip() == marker:
                break
        text = "".join(self.lines)
        self.log.write_text(text)
        problems = log_problems(text)
        if problems:
            self.abandon()
            cause, found = problems[0]
            raise BenchError(f"{self.deck.name}: ngspice reported {cause!r} ({found}); see {self.log}")

    def abandon(self):
        """Stop ngspice after a failure, keeping its whole log."""
        try:
            self.close()
        except BenchError:
            pass

    def close(self):
        """Quit ngspice and check the whole log with its exit code."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except (BrokenPipeError, ValueError):
            pass
        self.lines += [self.PROMPT.sub("", line) for line in self.process.stdout]
        returncode = self.process.wait()
        text = "".join(self.lines)
        self.log.write_text(text)
        check_log(text, returncode, self.deck.name)


def closed_figures(data, vdd, fit=True):
    """Phase errors, the preset's error, lockdet's verdict and, with fit, the pump slope."""
    time = data["time"]
    ph0 = measure.crossings(time, data["v(xdll.ph0)"], vdd / 2)
    l8 = measure.crossings(time, data["v(xdll.l8)"], vdd / 2)
    errors = measure.phase_errors(ph0, l8, PERIOD)
    arrived = l8[l8 >= ph0[0] - PERIOD / 2]
    references = arrived - errors

    # error left by the preset, between the release of pre and pd_en
    before = errors[(arrived > RELEASE_AT) & (arrived < ENABLE_AT)]
    if before.size == 0:
        raise BenchError("no l8 edge between the release of pre and pd_en")
    closed = arrived > ENABLE_AT

    # lock is read half a period after each of the last ph0 edges
    instants = ph0[-HOLD - 1:-1] + PERIOD / 2
    detector = edges.held_high(time, data["v(lock)"], instants, vdd / 2)
    result = {"errors": errors, "after": errors[closed], "initial": float(np.mean(before)),
              "detector": detector}
    if fit:
        # The first pairing after pd_en is skipped in the fit, because the pump may
        # have caught only part of it.
        fitted = closed & (references + PERIOD / 2 < time[-1])
        fitted[np.argmax(fitted)] = False
        steps = loopgain.pump_steps(time, data["v(vctrl)"], references[fitted], PERIOD)
        result["slope"] = loopgain.fitted_slope(errors[fitted], steps)
    return result


def closed_loop(run, band, vctrl, step):
    """The closed loop from the preset, run until steady or to CLOSE_STOP.

    The run pauses every CHECK_EVERY from FIRST_CHECK, always half a period
    after a reference edge so that no pairing is cut, and stops once the errors
    are steady and lockdet has held lock over the last cycles.
    """
    nets = static_nets(band)
    nets.update(ref="ref", vctrl="vctrl", vpre="vpre", pre="pre", pd_en="pd_en",
                lock="lock", late="late", order1="order1", order0="order0")
    vdd = run.settings["vdd"]
    vectors = ["v(xdll.ph0)", "v(xdll.l8)", "v(lock)", "v(vctrl)"]
    body = [
        sources(),
        *driver("refsrc", "ref"),
        f"vvpre vpre 0 {vctrl:.5f}",
        # pre holds vctrl at the preset through the supply ramp, which would
        # otherwise pull it by about 40 mV through the bias devices' gates
        f"vpreset presrc 0 pwl(0 0 {RAMP} {{vdd}} {RELEASE_AT} {{vdd}} {RELEASE_AT + EDGE} 0)",
        *driver("presrc", "pre"),
        # pd_en rises mid-cycle, after the line has carried a few edges
        f"ven ensrc 0 pwl(0 0 {ENABLE_AT} 0 {ENABLE_AT + EDGE} {{vdd}})",
        *driver("ensrc", "pd_en"),
        dll_instance("dll", nets),
        *output_loads(""),
        f".ic v(vctrl)={vctrl:.5f}",
        *analysis(CLOSE_STOP, step),
    ]
    deck = run.deck("loop", "* closed DLL at 4 GHz from a preset vctrl", "\n".join(body), assemblies=("line", "dll"))
    session = Session(run, deck)
    table = run.folder / "loop.txt"
    pause = START + (round((FIRST_CHECK - START) / PERIOD) + 0.5) * PERIOD
    session.send("set noaskquit", "set wr_singlescale", "set wr_vecnames",
                 f"stop when time > {pause:.6e}" if pause < CLOSE_STOP else "", "run",
                 f"wrdata {table.name} {' '.join(vectors)}")
    while True:
        data = measure.read_table(table)
        if data["time"][-1] >= CLOSE_STOP * (1 - 1e-6):
            break
        found = closed_figures(data, vdd, fit=False)
        if found["detector"] and loopgain.steady(found["after"], found["initial"], HOLD, PERIOD / 16,
                                                 STEADY_DRIFT):
            break
        pause += CHECK_EVERY
        session.send("delete all", f"stop when time > {pause:.6e}" if pause < CLOSE_STOP else "", "resume",
                     f"wrdata {table.name} {' '.join(vectors)}")
    session.send('echo "analysis done"')
    session.close()
    result = closed_figures(data, vdd)
    result["stop"] = float(data["time"][-1])
    return result


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--corner", help="corner of the locked table (default tt outside signoff)")
    parser.add_argument("--folder", help="run folder outside signoff")
    parser.add_argument("--step", type=float, default=MAX_STEP * 1e12,
                        help="maximum time step in ps (default %(default)g)")
    args = parser.parse_args()
    step = args.step * 1e-12

    inside = "SIGNOFF_DIR" in os.environ and args.corner is None
    corner = None if inside else (args.corner or "tt")
    folder = None if inside else Path(args.folder or ROOT / "build" / "loop" / corner).resolve()
    try:
        run = Run(folder, corner=corner)
        band, vctrl, gain = preset(run, step)
        result = closed_loop(run, band, vctrl, step)
        errors, after, initial = result["errors"], result["after"], result["initial"]
        miss = loopgain.preset_miss(initial, -QUARTER_STAGE)
        if result["slope"] <= 0:
            # a pump that works against the error drives the line away: a measured
            # outcome of the loop, so it reads as not locked rather than as no value
            print(f"phase error by cycle (ps): {np.round(errors * 1e12, 2).tolist()}", file=sys.stderr)
            print("# vctrl moves against the phase error, so the loop runs away", flush=True)
            report("initial_error_ps", initial, 1e12)
            report("preset_miss_pct", miss, 100)
            if miss > PRESET_TOLERANCE:
                fail(f"preset error {initial * 1e12:+.2f} ps misses -T/32 by {miss:.0%}")
            report("locked", 0)
            report_cpu()
            return
        per_cycle = loopgain.gain_per_cycle(result["slope"], gain)
        bandwidth = loopgain.bandwidth(per_cycle, 1 / PERIOD)
        static = abs(measure.static_error(errors, HOLD))
        edge_lock = measure.lock_decision(errors, PERIOD / 16, HOLD)
        settled = loopgain.settled_from(after, abs(initial) / 4, HOLD) is not None
        peak = float(np.max(np.abs(after)))
    except (BenchError, measure.MeasureError, edges.EdgeError) as error:
        fail(str(error))
    print(f"phase error by cycle (ps): {np.round(errors * 1e12, 2).tolist()}", file=sys.stderr)
    report("band", band)
    report("preset_vctrl_v", vctrl)
    report("initial_error_ps", initial, 1e12)
    report("preset_miss_pct", miss, 100)
    report("line_gain_ps_per_v", gain, 1e12)
    report("gain_per_cycle", per_cycle)
    report("bandwidth_mhz", bandwidth, 1e-6)
    report("peak_error_ps", peak, 1e12)
    report("edge_lock", edge_lock)
    report("detector_lock", result["detector"])
    report("settled", int(settled))
    if miss > PRESET_TOLERANCE:
        fail(f"preset error {initial * 1e12:+.2f} ps misses -T/32 by {miss:.0%}")
    # a kick after enable beyond T/8 is a failure of pd even when the loop comes back
    locked = edge_lock and result["detector"] and settled and peak <= PERIOD / 8
    report("locked", int(locked))
    report("static_error_ps", static, 1e12)
    report("step_ps", step, 1e12)
    report("closed_stop_ns", result["stop"], 1e9)
    report_cpu()


if __name__ == "__main__":
    main()
