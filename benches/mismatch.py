"""Seeded delvtrand draws written into per-instance copies of the subcircuits."""

import math
import re
import zlib

import numpy as np

from ngspice import BenchError, _instance_master, _joined, _subckt_blocks

# 20 mV on one fin, shrinking with the root of the fin count (specification)
SIGMA_1FIN_V = 0.020
SEEDS = range(1, 21)

# blocks whose devices set the edge at the far lane tap
EDGE_BLOCKS = ("stage", "trimsync", "gate", "spine", "spine_inv")


def draw(seed, path, nfin):
    """delvtrand in volts for one device, from the seed and the device's full instance path.

    Each device has its own generator, so the value never depends on the order
    in which a deck lists its devices, and a replay of the same seed and path
    draws exactly the same value.
    """
    if seed < 0:
        raise BenchError(f"seed {seed} is negative")
    if nfin < 1:
        raise BenchError(f"{path}: nfin {nfin} is below one")
    generator = np.random.default_rng([seed, zlib.crc32(path.lower().encode())])
    return SIGMA_1FIN_V / math.sqrt(nfin) * float(generator.standard_normal())


def _fins(line, path):
    found = re.search(r"\bnfin\s*=\s*(\d+)\b", line, re.I)
    if not found:
        raise BenchError(f"{path}: device has no nfin, so its sigma is unknown")
    return int(found.group(1))


def _retarget(line, master, copy):
    """Instance line with its master (the last word without '=') renamed."""
    words = line.split()
    for index in range(len(words) - 1, 0, -1):
        if words[index] == master:
            words[index] = copy
            return " ".join(words)
    raise BenchError(f"{words[0]}: master {master} not found")


class Library:
    """Subcircuits of a netlist text, copied per instance with their draws."""

    def __init__(self, text, blocks=EDGE_BLOCKS):
        self.blocks = _subckt_blocks(text)
        self.mismatched = {b.lower() for b in blocks}
        missing = [b for b in blocks if b not in self.blocks]
        if missing:
            raise BenchError(f"the netlist has no subcircuit {', '.join(missing)}")
        self.drawn = {}

    def _holds(self, name, seen=()):
        """True when name, or anything below it, is one of the mismatched blocks."""
        if name.lower() in self.mismatched:
            return True
        if name not in self.blocks or name in seen:
            return False
        for line in self.blocks[name].splitlines()[1:]:
            master = _instance_master(line)
            if master and self._holds(master, (*seen, name)):
                return True
        return False

    def _copy(self, name, path, seed, out):
        """Name of a copy of subcircuit name for the instance at path, written into out."""
        copy = f"{name}__{path.replace('.', '_')}__s{seed}"
        lines = self.blocks[name].splitlines()
        header = lines[0].split()
        body = [" ".join([header[0], copy, *header[2:]])]
        own = name.lower() in self.mismatched
        for line in lines[1:-1]:
            line = line.split("$")[0].rstrip()
            words = line.split()
            if not words or words[0].startswith("*"):
                body.append(line)
                continue
            device = f"{path}.{words[0]}"
            if own and words[0][0] in "nN":
                value = draw(seed, device, _fins(line, device))
                self.drawn[device] = value
                line = f"{line} delvtrand={value:.6g}"
            else:
                master = _instance_master(line)
                if master and self._holds(master):
                    line = _retarget(line, master, self._copy(master, device, seed, out))
            body.append(line)
        body.append(lines[-1].split()[0] + f" {copy}")
        out.append("\n".join(body))
        return copy

    def apply(self, deck_lines, seed):
        """Deck lines with every mismatched instance pointed at its own copy, and the copies.

        Returns (lines, subcircuit text). Instances whose masters hold none of the
        mismatched blocks, kit cells among them, are left as they are.
        """
        self.drawn = {}
        out, lines = [], []
        for line in _joined("\n".join(deck_lines)).splitlines():
            master = _instance_master(line)
            if master and self._holds(master):
                if master not in self.blocks:
                    raise BenchError(f"{line.split()[0]}: no subcircuit {master} in the netlist")
                line = _retarget(line, master, self._copy(master, line.split()[0], seed, out))
            lines.append(line)
        if not self.drawn:
            raise BenchError("the deck holds no device of " + ", ".join(sorted(self.mismatched)))
        return lines, "\n\n".join(out) + "\n"
