# ----------------------------------------------------------------------------
# spice.py   Corner set-up and ngspice runs for the command benches
# ----------------------------------------------------------------------------
"""Under signoff the corner comes from SIGNOFF_* and the cells from
$SIGNOFF_NETLIST. By hand, a corner name builds both from the kit and
circuits/, with the same corner values as the locked limits file.
"""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from measure import wave  # noqa: E402

BLOCKS = ["bias", "vco", "slow", "vcobuf", "prescaler", "pcounter", "scounter", "retime", "dtc",
          "pfd", "cp", "lpf", "vwin", "bbpd", "outbuf", "dccdet", "dcccmp"]

# name: (model file, vdd, temperature, rfac and cfac)
CORNERS = {
    "tt": ("TT", 0.70, 25, 1.0),
    "ss": ("SS", 0.665, 105, 1.2),
    "ff": ("FF", 0.735, 0, 0.8),
}
CWIRE = 0.15e-15


class BenchError(RuntimeError):
    pass


# ----------------------------------------------------------------------------
# Corner
# ----------------------------------------------------------------------------

class Setup:
    """One corner's header, cells and run folder."""

    def __init__(self, corner=None, out=None, temp=None, cwire=None):
        under_signoff = bool(os.environ.get("SIGNOFF_HEADER")) and not corner
        if under_signoff:
            self.folder = Path(os.environ["SIGNOFF_DIR"])
            self.corner = os.environ["SIGNOFF_CORNER"]
            self.vdd = float(os.environ["SIGNOFF_VDD"])
            self.temp = float(os.environ.get("SIGNOFF_TEMP", "nan"))
            self.rfac = float(os.environ.get("SIGNOFF_RFAC", "nan"))
            self.cfac = float(os.environ.get("SIGNOFF_CFAC", "nan"))
            self.cwire = float(os.environ.get("SIGNOFF_CWIRE", "nan"))
            self.header = Path(os.environ["SIGNOFF_HEADER"]).read_text()
            self.cells = Path(os.environ["SIGNOFF_NETLIST"]).read_text()
        else:
            self.corner = corner or "tt"
            if self.corner not in CORNERS:
                raise BenchError(f"unknown corner {self.corner!r}")
            self.folder = Path(out or f"build/bench/{self.corner}").resolve()
            self.folder.mkdir(parents=True, exist_ok=True)
            models, self.vdd, self.temp, spread = CORNERS[self.corner]
            if temp is not None:
                self.temp = temp
            self.rfac = self.cfac = spread
            self.cwire = CWIRE if cwire is None else cwire
            pdk = os.environ.get("PDK_ROOT", "/opt/pdk")
            self.header = (f".include {pdk}/asap7/models/ngspice/7nm_{models}.pm\n"
                           f".option seed=1\n.temp {self.temp}\n.param vdd={self.vdd}\n"
                           f".param rfac={spread} cfac={spread} cwire={self.cwire}\n")
            self.cells = "".join((ROOT / "circuits" / f"{name}.sp").read_text() for name in BLOCKS
                                 if (ROOT / "circuits" / f"{name}.sp").exists())
            init = self.folder / "init"
            init.mkdir(exist_ok=True)
            (init / ".spiceinit").write_text(
                f"set num_threads=1\nset ng_nomodcheck\nosdi {pdk}/asap7/models/osdi/bsimcmg.osdi\n")
            os.environ["SPICE_USERINIT_DIR"] = str(init)
        self.folder.mkdir(parents=True, exist_ok=True)
        (self.folder / "header.sp").write_text(self.header)
        (self.folder / "cells.sp").write_text(self.cells)
        self.cpu = 0.0

    def head(self, title, top=True):
        """Title line and includes of a deck run in the folder."""
        text = f"* {title}, {self.corner}\n.include header.sp\n.include cells.sp\n"
        if top:
            text += f".include {ROOT}/circuits/doura.sp\n"
        return text + ".option method=trap\n"


# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

FAILED = re.compile(r"(?m)^.*(Error|ERROR|aborted|Timestep too small|Fatal).*$")


def run(setup, name, deck, end_time=None, data=None):
    """Run one deck in the bench folder and return its log text.

    Fails on a non-zero exit, an error line in the log, or, where end_time is
    given, a data file that stops short of it: ngspice can abort with exit
    code 0 and leave a short file.
    """
    path = setup.folder / f"{name}.sp"
    path.write_text(deck)
    log = setup.folder / f"{name}.log"
    before = os.times()
    with open(log, "w") as stream:
        done = subprocess.run(["ngspice", "-b", path.name], cwd=setup.folder, stdout=stream,
                              stderr=subprocess.STDOUT)
    after = os.times()
    setup.cpu += (after.children_user + after.children_system) - \
        (before.children_user + before.children_system)
    text = log.read_text(errors="replace")
    bad = FAILED.search(text)
    if done.returncode != 0 or bad:
        raise BenchError(f"{name}: ngspice failed ({bad[0].strip() if bad else done.returncode}); "
                         f"see {log}")
    if end_time is not None:
        t, _ = wave.read_wrdata(setup.folder / (data or f"{name}.txt"))
        if t[-1] < end_time * 0.999:
            raise BenchError(f"{name}: stopped at {t[-1]:.4g} s before {end_time:.4g} s; see {log}")
    return text


def transient(name, vectors, stop, step):
    """Control block of a uic transient that writes NAME.txt."""
    return f"""\
.control
save {vectors}
tran 1p {stop} 0 {step} uic
set wr_singlescale
set wr_vecnames
wrdata {name}.txt {vectors}
.endc
.end
"""


def bits(name, value, width, vdd, prefix="v"):
    """Static sources for a control word, bit 0 first."""
    return "\n".join(f"{prefix}{name}{bit} {name}{bit} 0 {vdd if value >> bit & 1 else 0}"
                     for bit in range(width))


def printed(text, name):
    """A value that a deck printed as 'name = value'; fails when it is absent."""
    found = re.findall(rf"(?m)^\s*{re.escape(name)}\s*=\s*(\S+)", text)
    if not found:
        raise BenchError(f"the deck printed no {name}")
    try:
        return float(found[-1])
    except ValueError as error:
        raise BenchError(f"{name} = {found[-1]!r} is not a number") from error
