# ----------------------------------------------------------------------------
# mismatch.py   Seeded threshold mismatch for the kit's devices
# ----------------------------------------------------------------------------
"""The kit has no mismatch models, so each N device gets a BSIM-CMG delvtrand
of sigma SIGMA_SINGLE_FIN / sqrt(nfin). A device's draw comes from the seed
and its own path (subcircuit.device), so it does not change when other cells
join or leave the netlist. Every instance of one subcircuit shares its draws.

In this kit's OSDI build a positive delvtrand lowers |Vth| of both n and p
devices by exactly its value (known-answer run, 1 uA point of a 20 nm device).
"""

import math
import re
import zlib

import numpy as np

SIGMA_SINGLE_FIN = 0.015                      # volts, one fin

COMMENT  = re.compile(r"\s[;$].*$")
NFIN     = re.compile(r"(?i)(?:^|\s)nfin\s*=\s*(\S+)")
SUBCKT   = re.compile(r"(?i)^\s*\.subckt\s+(\S+)")
ENDS     = re.compile(r"(?i)^\s*\.ends\b")


class MismatchError(ValueError):
    pass


# ----------------------------------------------------------------------------
# Parsing
# ----------------------------------------------------------------------------

def _statements(lines):
    """(first, last, subcircuit) line indices of every N device statement."""
    found, stack = [], []
    index = 0
    while index < len(lines):
        line = lines[index]
        opened = SUBCKT.match(line)
        if opened:
            stack.append(opened[1].lower())
        elif ENDS.match(line):
            if not stack:
                raise MismatchError(f"line {index + 1}: .ends outside a subcircuit")
            stack.pop()
        last = index
        while last + 1 < len(lines) and lines[last + 1].startswith("+"):
            last += 1
        if line.lstrip()[:1] in ("N", "n"):
            found.append((index, last, stack[-1] if stack else None))
        index = last + 1
    if stack:
        raise MismatchError(f"subcircuit {stack[-1]} has no .ends")
    return found


def _nfin(text, where):
    """nfin of one device statement with its comments removed."""
    tokens = text.split()
    if len(tokens) < 6 or any("=" in token for token in tokens[:6]):
        raise MismatchError(f"{where}: not four nodes and a model: {text.strip()!r}")
    if re.search(r"(?i)\bdelvtrand\s*=", text):
        raise MismatchError(f"{where}: already carries delvtrand")
    values = NFIN.findall(text)
    if len(values) != 1:
        raise MismatchError(f"{where}: {len(values)} nfin values, one expected")
    try:
        nfin = float(values[0])
    except ValueError:
        raise MismatchError(f"{where}: nfin = {values[0]!r} is not a number") from None
    if not math.isfinite(nfin) or nfin < 1 or nfin != round(nfin):
        raise MismatchError(f"{where}: nfin = {values[0]} is not a whole number of fins")
    return int(nfin)


def _devices(netlist, only):
    """(first, last, path, nfin) of every device that gets mismatch."""
    lines = netlist.splitlines()
    statements = _statements(lines)
    if only is not None:
        only = {name.lower() for name in only}
        present = {cell for _, _, cell in statements if cell}
        missing = only - present
        if missing:
            raise MismatchError(f"no devices in subcircuit {', '.join(sorted(missing))}")

    found, seen = [], set()
    for first, last, cell in statements:
        text = " ".join(COMMENT.sub("", line.lstrip("+")) for line in lines[first:last + 1])
        name = text.split()[0]
        path = f"{cell}.{name}" if cell else name
        where = f"line {first + 1} ({path})"
        nfin = _nfin(text, where)
        if only is not None and cell not in only:
            continue
        if path.lower() in seen:
            raise MismatchError(f"{where}: device named twice")
        seen.add(path.lower())
        found.append((first, last, path, nfin))
    return lines, found


def _draw(seed, path):
    key = zlib.crc32(path.lower().encode())
    return float(np.random.default_rng([int(seed), key]).standard_normal())


# ----------------------------------------------------------------------------
# Interface
# ----------------------------------------------------------------------------

def offsets(netlist: str, seed: int, only=None) -> dict:
    """Device path to the delvtrand (volts) that apply() gives it."""
    _, found = _devices(netlist, only)
    return {path: SIGMA_SINGLE_FIN / math.sqrt(nfin) * _draw(seed, path)
            for _, _, path, nfin in found}


def apply(netlist: str, seed: int, only=None) -> str:
    """The netlist with delvtrand on every device of the cells in only (all if None)."""
    lines, found = _devices(netlist, only)
    for _, last, path, nfin in found:
        value = SIGMA_SINGLE_FIN / math.sqrt(nfin) * _draw(seed, path)
        line = lines[last]
        comment = COMMENT.search(line)
        cut = comment.start() if comment else len(line.rstrip())
        lines[last] = f"{line[:cut]} delvtrand={value:.6e}{line[cut:]}"
    return "\n".join(lines) + ("\n" if netlist.endswith("\n") else "")
