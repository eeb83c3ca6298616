# ----------------------------------------------------------------------------
# closed_loop.py   doura_ctrl closed around the plant under cocotb
# ----------------------------------------------------------------------------

import sys
from pathlib import Path

from cocotb.simtime import get_sim_time
from cocotb.triggers import Event, ReadOnly, Timer

ROOT = Path(__file__).resolve().parents[1]
if str(ROOT) not in sys.path:
    sys.path.insert(0, str(ROOT))

# logic outputs copied to the plant before every event
CONTROLS = ("band", "p", "s", "code", "icp", "bbtrim", "hold")

PINS = {
    "ref_rise": ("ref_clk", 1),
    "ref_fall": ("ref_clk", 0),
    "div_rise": ("div_clk", 1),
    "div_fall": ("div_clk", 0),
}


def _read(handle):
    value = handle.value
    if not value.is_resolvable:
        return None
    return value.to_unsigned() if hasattr(value, "to_unsigned") else int(value)


class ClosedLoop:
    """Runs a Plant against doura_ctrl, one plant event at a time.

    Plant time 0 is the simulation time at which run() starts, and every
    event is driven at its time rounded to 1 ps. Two events that round to
    the same picosecond are driven 1 ps apart, in plant order. The register
    port and rst_n are left to the test.

    dcc_q comes from a stand-in for the duty detector: 1 while the output
    duty trim lies above duty_centre. With duty_centre None dcc_q is left to
    the test.
    """

    def __init__(self, dut, plant, duty_centre=32):
        self.dut = dut
        self.plant = plant
        self.duty_centre = duty_centre
        self.running = False
        self.events = 0
        self.origin_ps = None
        self._hooks = []

        self._controls = {name: getattr(dut, name) for name in CONTROLS}
        if hasattr(dut, "slow_hold"):
            self._controls["slow_hold"] = dut.slow_hold
        self._trim = dut.trim
        self._pins = {name: getattr(dut, name)
                      for name in ("ref_clk", "div_clk", "early", "vwin_low", "vwin_high", "dcc_q")}
        self._driven = {}

    # ------------------------------------------------------------------------
    # Test interface
    # ------------------------------------------------------------------------

    def after(self, kind, action=None):
        """Call action(plant) right after the next event of this kind.

        The plant is then at that event and has not looked ahead, so the
        action may change its state. Returns an Event that is set once the
        action has run.
        """
        done = Event()
        self._hooks.append((kind, action, done))
        return done

    def sim_ps(self, plant_time):
        return self.origin_ps + round(plant_time * 1e12)

    async def until(self, plant_time):
        """Wait for the simulation to reach a plant time."""
        wait = self.sim_ps(plant_time) - get_sim_time("ps")
        if wait > 0:
            await Timer(wait, unit="ps")

    def stop(self):
        self.running = False

    # ------------------------------------------------------------------------
    # Event loop
    # ------------------------------------------------------------------------

    async def run(self):
        self.origin_ps = get_sim_time("ps") - round(self.plant.time * 1e12)
        self.running = True
        for pin in ("ref_clk", "div_clk", "early"):
            self._set(pin, 0)
        self._drive_levels()
        await ReadOnly()
        while self.running:
            self._copy_controls()
            event = self.plant.next_event()

            now = get_sim_time("ps")
            wait = max(self.sim_ps(event.time) - now, 1)
            await Timer(wait, unit="ps")

            if event.kind == "early":
                self._set("early", event.value)
            else:
                self._set(*PINS[event.kind])
            self._drive_levels()
            self.events += 1

            await ReadOnly()
            self._run_hooks(event.kind)

    def _copy_controls(self):
        plant = self.plant
        for name, handle in self._controls.items():
            value = _read(handle)
            if value is not None:
                setattr(plant, name, value)

    def _drive_levels(self):
        low, high = self.plant.vwin()
        self._set("vwin_low", int(low))
        self._set("vwin_high", int(high))
        if self.duty_centre is None:
            return
        trim = _read(self._trim)
        if trim is not None:
            self._set("dcc_q", int(trim > self.duty_centre))
        elif "dcc_q" not in self._driven:
            self._set("dcc_q", 0)

    def _set(self, pin, value):
        if self._driven.get(pin) != value:
            self._pins[pin].value = value
            self._driven[pin] = value

    def _run_hooks(self, kind):
        waiting = []
        for hook in self._hooks:
            if hook[0] == kind:
                self._copy_controls()
                if hook[1] is not None:
                    hook[1](self.plant)
                hook[2].set()
            else:
                waiting.append(hook)
        self._hooks = waiting
