#!/usr/bin/env python3
"""Logic bench: brume_ctrl's cocotb cases on Icarus and Verilator, and the Icarus reset test."""

import os
import resource
import shutil
import sys
import time
from contextlib import contextmanager
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tb"))

TOOLS = ("iverilog", "vvp", "verilator", "make")

# cases known to fail, one a line: simulator, case and the reason
MISSES = ROOT / "tb" / "listed_misses"


@contextmanager
def quiet(log):
    """Send the simulators' own output to a log so stdout holds only the figures."""
    sys.stdout.flush()
    saved = os.dup(1)
    with open(log, "a") as sink:
        os.dup2(sink.fileno(), 1)
        try:
            yield
        finally:
            sys.stdout.flush()
            os.dup2(saved, 1)
            os.close(saved)


def listed_misses(path=MISSES):
    """{(simulator, case): reason} from the list of known misses; a garbled line is an error."""
    misses = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip() or line.startswith("#"):
            continue
        words = line.split(None, 2)
        if len(words) < 3:
            raise ValueError(f"{path.name} line {number}: needs a simulator, a case and a reason")
        misses[words[0], words[1]] = words[2]
    return misses


def main():
    missing = [tool for tool in TOOLS if shutil.which(tool) is None]
    if missing:
        sys.exit(f"logic bench: {', '.join(missing)} not on PATH")

    try:
        import run as tb_run
        from bench import PARAMETER_SETS
    except ImportError as error:
        sys.exit(f"logic bench: {error}")

    # the cases run on both parameter sets, so neither may be missing
    missing = [str(path.relative_to(ROOT)) for path in PARAMETER_SETS.values() if not path.is_file()]
    if missing:
        sys.exit(f"logic bench: parameter set {', '.join(missing)} is missing")

    if os.environ.get("SIGNOFF_DIR"):
        tb_run.WORK = Path(os.environ["SIGNOFF_DIR"]) / "logic"
    tb_run.WORK.mkdir(parents=True, exist_ok=True)
    log = tb_run.WORK / "logic.log"
    log.unlink(missing_ok=True)
    print(f"simulator output in {log}", file=sys.stderr)

    failures = 0
    missed = 0
    counts = {}
    try:
        misses = listed_misses()
        for simulator in tb_run.SIMULATORS:
            start = time.time()
            with quiet(log):
                outcome = tb_run.run_cases(simulator)
            if not outcome:
                raise tb_run.BenchError(f"{simulator} ran no case")
            for name, passed in outcome.items():
                listed = (simulator, name) in misses
                verdict = "pass" if passed else "MISS" if listed else "FAIL"
                print(f"  {simulator:9} {verdict}  {name}", file=sys.stderr)
                if listed and passed:
                    # a listed case that passes must leave the list, so it counts as a failure
                    print(f"  {simulator:9} {name} is listed as a miss but passed", file=sys.stderr)
                    failures += 1
                elif listed:
                    print(f"  {simulator:9} listed miss: {misses[simulator, name]}", file=sys.stderr)
                    missed += 1
                elif not passed:
                    failures += 1
            unknown_listed = [case for (where, case) in misses if where == simulator and case not in outcome]
            if unknown_listed:
                raise tb_run.BenchError(f"listed misses that {simulator} did not run: {', '.join(unknown_listed)}")
            counts[simulator] = len(outcome)
            print(f"  {simulator}: {len(outcome)} cases in {time.time() - start:.0f} s", file=sys.stderr)
        with quiet(log):
            unknown, ports = tb_run.run_reset()
        if ports:
            print(f"  unknown after reset: {' '.join(ports)}", file=sys.stderr)
    except Exception as error:  # a crash or an unreadable result is a failed bench, never a zero
        sys.exit(f"logic bench could not run: {type(error).__name__}: {error}")

    print(f"failures = {failures}")
    print(f"listed_misses = {missed}")
    print(f"cases = {min(counts.values())}")
    print(f"reset_unknown_outputs = {unknown}")
    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    print(f"cpu_s = {sum(u.ru_utime + u.ru_stime for u in usage):.1f}")


if __name__ == "__main__":
    main()
