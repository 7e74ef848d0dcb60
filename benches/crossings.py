#!/usr/bin/env python3
"""Each block's shortest bench at the corner crossings, written to doc/crossings.md.

usage: python3 benches/crossings.py [--block NAME ...] [--no-doc | --doc-only]
"""

import argparse
import datetime
import json
import re
import resource
import subprocess
import sys
from dataclasses import dataclass, field

from ngspice import ROOT, corner_table

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+]?[0-9.]+(?:[eE][-+]?\d+)?)\s*$")
DOC = ROOT / "doc" / "crossings.md"
RECORD = ROOT / "build" / "crossings" / "results.json"


@dataclass
class Check:
    figure: str
    low: float | None
    high: float | None
    source: str

    def holds(self, value):
        return (self.low is None or value >= self.low) and (self.high is None or value <= self.high)

    def shown(self):
        if self.low == self.high:
            return f"= {self.low:g}"
        if self.high is None:
            return f"≥ {self.low:g}"
        if self.low is None:
            return f"≤ {self.high:g}"
        return f"{self.low:g} to {self.high:g}"


@dataclass
class Block:
    command: list
    checks: list
    shown: list = field(default_factory=list)


def block_bench(name):
    return [sys.executable, str(ROOT / "benches" / "block.py"), name]


# Each block's own figures and the requirement it is held to. Figures without a
# check are printed for comparison with the nominal run only.
BLOCKS = {
    "rbias": Block(block_bench("rbias"), [],
                   ["in_lo_ua", "in_hi_ua", "mismatch_max_pct"]),
    "vwin": Block(block_bench("vwin"), [],
                  ["trip_lo_v", "th_lo_v", "trip_hi_v", "th_hi_v"]),
    "lockdet": Block([sys.executable, str(ROOT / "benches" / "lockdet_bench.py")],
                     [Check("lockdet_lock_errors", 0, 0, "DR-3"),
                      Check("lockdet_late_errors", 0, 0, "DR-3"),
                      Check("lockdet_order_errors", 0, 0, "DR-3")],
                     ["lockdet_cases", "lockdet_window_to_stage_min", "lockdet_window_to_stage_max"]),
    "counter": Block(block_bench("counter"),
                     [Check("meas_failures", 0, 0, "the bench's own measures"),
                      Check("wrap_count_error", 0, 0, "counts every edge"),
                      Check("held_count_error", 0, 0, "counts every edge"),
                      Check("count_error", 0, 0, "counts every edge"),
                      Check("ovf_after_wrap", 1, 1, "sticky overflow"),
                      Check("ovf_held", 1, 1, "sticky overflow"),
                      Check("ovf_after_clr", 0, 0, "clr clears"),
                      Check("count_after_clr", 0, 0, "clr clears")],
                     ["edges_counted"]),
    "div8": Block(block_bench("div8"), [Check("ratio", 7.999, 8.001, "divides by 8")],
                  ["out_period_ps"]),
    "sampler": Block(block_bench("sampler"),
                     [Check("meas_failures", 0, 0, "the bench's own measures"),
                      Check("resolves_1mv", 1, 1, "1 mV resolution")],
                     ["offset_mv", "hysteresis_mv", "tau_ps", "kickback_high_ac"]),
    "phmux": Block([sys.executable, str(ROOT / "benches" / "muxsigma.py")],
                   [Check("mux_sigma_ps", None, 0.1, "σ ≤ 0.1 ps a branch (architecture, Blocks)")],
                   ["mux_delay_ps"]),
    "hdac": Block(block_bench("hdac"),
                  [Check("step_0_1_na", 0, None, "current rises with the code"),
                   Check("step_63_64_na", 0, None, "current rises with the code")],
                  ["i_code0_ua", "i_code511_ua"]),
    "spine": Block(block_bench("spine"),
                   [Check("dcd_ps", -25, 25, "min_pulse, 40 % of 250 ps")],
                   ["delay_tap4_rise_ps", "slew_tap4_rise_ps", "power_uw"]),
    "spine_inv": Block(block_bench("spine_inv"),
                       [Check("dcd_ps", -25, 25, "min_pulse, 40 % of 250 ps"),
                        Check("odd_minus_even_ps", -6, 6, "inside the 6 ps trim reach (architecture, Blocks)")],
                       ["delay_tap4_rise_ps", "slew_tap4_rise_ps"]),
    "gate": Block(block_bench("gate"), [Check("min_pulse_pct", 40, None, "min_pulse")],
                  ["tck_q_rise_ps", "ck_cap_ff"]),
}

# blocks that this script has not run at the crossings since their redesign
NOT_YET_RUN = ("stage", "trimsync", "refbuf", "pd", "cp", "helper", "hbuf")

# A block's failure at a crossing found by a run of its own bench outside this
# script: block, condition, the finding and the run behind it. Each stays here
# until this script runs the block at that condition.
FOUND_OUTSIDE = [
    ("helper", "ff_slow_rc",
     "At ff_slow_rc the helper does not reach 3.2 GHz in any band, so start-up ends in err there "
     "(failing): STEER finds the helper below the reference at every code, and the controller gives err "
     "when STEER would step past the fastest band (read from the controller's rule; the logic bench has "
     "no case at this crossing). "
     "hdac's reference is a beta multiplier, whose current falls with the square of its resistor, "
     "while the band capacitors grow with C.",
     "`python3 benches/helper.py --corner ff --at rfac=1.2 cfac=1.2` (hdac, helper and hbuf with the "
     "samplers' and div8's loads, schematic), run on 2026-12-22, stopped on its own measure: band 6 at "
     "code 511 gave only 2 rising edges in its 1.5 ns window, which is sized for 1.7 GHz and up. Read "
     "from that run's table by the mean edge spacing in each window, the fastest setting, band 15 at "
     "code 511, ran at about 3.02 GHz (4 edges in 1.5 ns), band 15 at code 0 at 2.74 GHz and band 0 at "
     "code 0 at 1.13 GHz. The helper's other crossings have not been run."),
]


def conditions():
    """tt for reference, then the crossings that the corner table's ranges allow.

    Slow transistors meet the cold end and fast ones the hot end at the low
    supply, and each process corner is run with the other corner's passives.
    """
    table = corner_table()
    slow, fast = table["ss"], table["ff"]
    cold = min(slow["temp"], fast["temp"])
    hot = max(slow["temp"], fast["temp"])
    low = min(slow["vdd"], fast["vdd"])
    slow_rc = {k: slow["params"][k] for k in ("rfac", "cfac")}
    fast_rc = {k: fast["params"][k] for k in ("rfac", "cfac")}
    return {
        "tt": ("tt", {}),
        "ss_cold": ("ss", {"temp": cold}),
        "ff_hot_low": ("ff", {"temp": hot, "vdd": low}),
        "ss_fast_rc": ("ss", fast_rc),
        "ff_slow_rc": ("ff", slow_rc),
    }


def children_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def run_one(block, corner, overrides):
    command = block.command + ["--corner", corner]
    if overrides:
        command += ["--at", *(f"{k}={v:g}" for k, v in overrides.items())]
    before = children_cpu()
    result = subprocess.run(command, cwd=ROOT / "benches", capture_output=True, text=True)
    cpu = children_cpu() - before
    figures = {}
    for line in result.stdout.splitlines():
        match = FIGURE.match(line)
        if match:
            figures[match.group(1)] = float(match.group(2))
    outcome = {"command": " ".join(command[1:]), "cpu_s": round(cpu, 1), "figures": figures}
    if result.returncode != 0:
        last = (result.stderr.strip() or result.stdout.strip() or "no output").splitlines()[-1]
        outcome.update(worked=False, reason=last.replace(f"{ROOT}/", ""))
        return outcome
    wanted = {check.figure for check in block.checks} | set(block.shown)
    missing = sorted(wanted - set(figures))
    if missing:
        outcome.update(worked=False, reason=f"no figure {', '.join(missing)}")
        return outcome
    misses = [f"{c.figure} {figures[c.figure]:g} ({c.source})" for c in block.checks
              if not c.holds(figures[c.figure])]
    outcome.update(worked=True, misses=misses)
    return outcome


def cell(outcome, block):
    if not outcome["worked"]:
        return f"did not work: {outcome['reason']}"
    names = [c.figure for c in block.checks] + block.shown
    figures = ", ".join(f"{name} {outcome['figures'][name]:.4g}" for name in dict.fromkeys(names))
    if outcome["misses"]:
        verdict = "misses " + "; ".join(outcome["misses"])
    else:
        verdict = "meets its checks" if block.checks else "works"
    return f"{verdict}. {figures}"


def write_doc(results):
    table = conditions()
    dates = sorted({date for by_condition in results.values() for o in by_condition.values() if "date" in o
                    for date in o["date"].split(", ")})
    lines = [
        "# Corner crossings",
        "",
        f"Generated by benches/crossings.py (`make crossings`) from its runs of {', '.join(dates) or 'no date'}. "
        "Edit the script, not this file.",
        "",
        "The sign-off corners pair slow transistors with the hot end, the low supply and slow passives, "
        "and fast transistors with the cold end, the high supply and fast passives. "
        "The specification's ranges also allow the crossings below, so each block's shortest bench "
        "is run once at each of them outside CI, and once at tt for reference.",
        "",
        "| Condition | Process | Supply (V) | Temperature (°C) | rfac | cfac |",
        "| --- | --- | --- | --- | --- | --- |",
    ]
    corners = corner_table()
    for name, (corner, overrides) in table.items():
        settings = {"vdd": corners[corner]["vdd"], "temp": corners[corner]["temp"],
                    **corners[corner]["params"], **overrides}
        lines.append(f"| {name} | {corner} | {settings['vdd']:g} | {settings['temp']:g} | "
                     f"{settings['rfac']:g} | {settings['cfac']:g} |")
    lines += ["", "## Summary", ""]
    broken, missed, waiting = [], [], []
    for name in BLOCKS:
        outcomes = results.get(name, {})
        if len(outcomes) < len(table):
            waiting.append(name)
        if any(not o["worked"] for o in outcomes.values()):
            broken.append(name + " (" + ", ".join(c for c, o in outcomes.items() if not o["worked"]) + ")")
        elif any(o["misses"] for o in outcomes.values()):
            missed.append(name + " (" + ", ".join(c for c, o in outcomes.items() if o["misses"]) + ")")
    if not broken and not missed:
        lines.append("Every block that was run worked and met its checks at every condition.")
    if broken:
        lines.append("These blocks did not work at some condition: " + "; ".join(broken) + ".")
    if missed:
        lines.append("These blocks worked but missed a check: " + "; ".join(missed) + ".")
    if waiting:
        lines.append("These blocks have no record at every condition yet: " + ", ".join(waiting) + ".")
    if FOUND_OUTSIDE:
        lines.append("These blocks fail at a condition in a run of their own bench outside this script, "
                     "under Failures found outside this script: "
                     + "; ".join(f"{name} ({condition})" for name, condition, _, _ in FOUND_OUTSIDE) + ".")
    lines += ["", "## Checks", "",
              "A block works at a condition when its bench runs to the end with no simulator error and prints "
              "every figure named here. The checks hold a figure to its row, to the block's own function or "
              "to its budget in the architecture.", "",
              "| Block | Figure | Check | Requirement |", "| --- | --- | --- | --- |"]
    for name, block in BLOCKS.items():
        for check in block.checks:
            lines.append(f"| {name} | {check.figure} | {check.shown()} | {check.source} |")
        if not block.checks:
            lines.append(f"| {name} | {', '.join(block.shown)} | none | no row or budget of its own |")
    lines += ["", "## Results", "",
              "| Block | Condition | Outcome | CPU (s) |", "| --- | --- | --- | --- |"]
    for name in BLOCKS:
        for condition in table:
            outcome = results.get(name, {}).get(condition)
            if outcome is None:
                lines.append(f"| {name} | {condition} | not run yet | |")
            else:
                lines.append(f"| {name} | {condition} | {cell(outcome, BLOCKS[name])} | {outcome['cpu_s']:g} |")
    if FOUND_OUTSIDE:
        lines += ["", "## Failures found outside this script"]
    for name, condition, finding, run in FOUND_OUTSIDE:
        lines += ["", f"### {name} at {condition}", "", finding, "", run]
    lines += ["", "## Not yet run", "",
              "This script has not run these blocks at the crossings since their redesign: "
              + ", ".join(NOT_YET_RUN) + ".", ""]
    DOC.write_text("\n".join(lines))


RESULT_ROW = re.compile(r"^\| (\w+) \| (\w+) \| (.+) \| ([0-9.]+) \|$")


def recorded_in_doc(text):
    """The record behind doc/crossings.md, read back from its results table.

    build/crossings is not committed, so a run of some blocks in a fresh clone
    starts from the committed results of the others. Every outcome read back
    carries the doc's run dates.
    """
    dates = re.search(r"from its runs of ([0-9, -]+)\.", text)
    if not dates or "## Results" not in text:
        raise ValueError("doc/crossings.md has no run dates or no results table")
    record = {}
    for line in text.split("## Results", 1)[1].split("\n## ", 1)[0].splitlines():
        match = RESULT_ROW.match(line)
        if not match:
            continue
        name, condition, shown, cpu = match.groups()
        outcome = {"cpu_s": float(cpu), "date": dates.group(1)}
        if shown.startswith("did not work: "):
            outcome.update(worked=False, reason=shown[len("did not work: "):], figures={})
        else:
            verdict, dot, listed = shown.rpartition(". ")
            if not dot:
                raise ValueError(f"crossings row {name} {condition} has no figures: {shown}")
            figures = {}
            for item in listed.split(", "):
                figure, _, value = item.rpartition(" ")
                figures[figure] = float(value)
            misses = verdict[len("misses "):].split("; ") if verdict.startswith("misses ") else []
            outcome.update(worked=True, misses=misses, figures=figures)
        record.setdefault(name, {})[condition] = outcome
    return record


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--block", nargs="*", default=list(BLOCKS), choices=list(BLOCKS))
    mode = parser.add_mutually_exclusive_group()
    mode.add_argument("--no-doc", action="store_true", help="print only, leave doc/crossings.md alone")
    mode.add_argument("--doc-only", action="store_true", help="rewrite doc/crossings.md from the record")
    args = parser.parse_args()

    # a run of some blocks replaces their entries in the record and keeps the rest
    record = json.loads(RECORD.read_text()) if RECORD.exists() else recorded_in_doc(DOC.read_text())
    if not args.doc_only:
        today = datetime.datetime.now(datetime.timezone.utc).date().isoformat()
        for name in args.block:
            record[name] = {}
            for condition, (corner, overrides) in conditions().items():
                outcome = run_one(BLOCKS[name], corner, overrides)
                outcome["date"] = today
                record[name][condition] = outcome
                print(f"{name:9} {condition:11} {cell(outcome, BLOCKS[name])} [{outcome['cpu_s']:g} s]", flush=True)
            RECORD.parent.mkdir(parents=True, exist_ok=True)
            RECORD.write_text(json.dumps(record, indent=1))

    if not args.no_doc:
        write_doc(record)
    outcomes = [o for name in args.block for o in record.get(name, {}).values()]
    if len(outcomes) < len(args.block) * len(conditions()) or not all(o["worked"] and not o["misses"] for o in outcomes):
        print("crossings: a block did not work, missed a check or has no record", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
