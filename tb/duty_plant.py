# ----------------------------------------------------------------------------
# duty_plant.py   Duty detector and comparator stand-in for the DCC
# ----------------------------------------------------------------------------

import math

import numpy as np
from cocotb.simtime import get_sim_time
from cocotb.triggers import ReadOnly, RisingEdge, Timer

# ----------------------------------------------------------------------------
# Circuit figures
# ----------------------------------------------------------------------------

VDD        = 0.7
TAU        = 20e-9        # dccdet, 200k into 100f
TRIM_STEP  = 0.0029       # duty a trim code, 40.8 to 59.1 % over codes 0 to 63
OS_STEP    = 1.8e-3       # threshold a dcc_os code, the trim spans about +-29 mV
TRIM_MID   = 32
OS_MID     = 16
Q_DELAY_PS = 200          # comparator regeneration after dcc_clk rises


def duty(before_error, trim, trim_step=TRIM_STEP):
    """Output duty as a fraction, before_error being the error at trim 32."""
    return 0.5 + before_error + trim_step * (trim - TRIM_MID)


def threshold(offset, os_code, os_step=OS_STEP):
    """avg - ref at which q flips. A higher dcc_os lowers it."""
    return offset - os_step * (os_code - OS_MID)


def settle(difference, target, interval, tau=TAU):
    """avg - ref after interval seconds of first-order approach to target."""
    if interval < 0 or tau <= 0:
        raise ValueError("interval must not be negative and tau must be positive")
    return target + (difference - target) * math.exp(-interval / tau)


def balance_code(before_error, offset, os_code, trim_step=TRIM_STEP, os_step=OS_STEP, vdd=VDD):
    """Fractional trim at which the settled avg - ref sits on the threshold."""
    level = threshold(offset, os_code, os_step) / vdd
    return TRIM_MID + (level - before_error) / trim_step


# ----------------------------------------------------------------------------
# Plant
# ----------------------------------------------------------------------------

class DutyPlant:
    """avg - ref follows the output duty with TAU and is shorted to 0 while
    dcc_az is high. On each rise of dcc_clk the comparator decides
    q = (avg - ref - threshold + noise > 0) and holds q until the next rise.

    The plant samples the DCC outputs at every ref_clk rise, so a code change
    acts from the edge that made it. drift is in duty per second, counted
    from drift_from (simulation seconds).
    """

    def __init__(self, dut, before_error=0.0, offset=0.0, noise=0.0, drift=0.0, drift_from=0.0,
                 trim_step=TRIM_STEP, os_step=OS_STEP, seed=1):
        self.dut = dut
        self.before_error = before_error
        self.offset = offset
        self.noise = noise
        self.drift = drift
        self.drift_from = drift_from
        self.trim_step = trim_step
        self.os_step = os_step
        self.random = np.random.default_rng(seed)
        self.difference = 0.0
        self.decisions = []       # (ref cycle, az, trim, dcc_os, avg - ref, q, seconds)
        self.az_changes = []      # (ref cycle, az)
        self.cycle = 0
        self.running = True

    def error_now(self, now):
        if now <= self.drift_from:
            return self.before_error
        return self.before_error + self.drift * (now - self.drift_from)

    def duty_error(self, trim, now):
        return duty(self.error_now(now), trim, self.trim_step) - 0.5

    async def run(self):
        dut = self.dut
        dut.dcc_q.value = 0
        last_time = get_sim_time("ps") * 1e-12
        held = None
        clock_before = 0
        while self.running:
            await RisingEdge(dut.ref_clk)
            await ReadOnly()
            self.cycle += 1
            now = get_sim_time("ps") * 1e-12
            if held is not None:
                trim, az = held
                if az:
                    self.difference = 0.0
                else:
                    target = VDD * self.duty_error(trim, last_time)
                    self.difference = settle(self.difference, target, now - last_time)
            last_time = now

            if not (dut.trim.value.is_resolvable and dut.dcc_az.value.is_resolvable
                    and dut.dcc_clk.value.is_resolvable and dut.dcc_os.value.is_resolvable):
                raise AssertionError("a DCC output is unknown at cycle %d" % self.cycle)
            trim = dut.trim.value.to_unsigned()
            az = int(dut.dcc_az.value)
            clock = int(dut.dcc_clk.value)
            os_code = dut.dcc_os.value.to_unsigned()
            if az != (self.az_changes[-1][1] if self.az_changes else 0):
                self.az_changes.append((self.cycle, az))
            held = (trim, az)

            if clock and not clock_before:
                shift = self.noise * self.random.standard_normal() if self.noise else 0.0
                level = self.difference - threshold(self.offset, os_code, self.os_step) + shift
                q = int(level > 0)
                self.decisions.append((self.cycle, az, trim, os_code, self.difference, q, now))
                await Timer(Q_DELAY_PS, unit="ps")
                dut.dcc_q.value = q
            clock_before = clock

    def stop(self):
        self.running = False


# ----------------------------------------------------------------------------
# Expected search result
# ----------------------------------------------------------------------------

def expected_codes(before_error, offset, trim_step=TRIM_STEP, os_step=OS_STEP, vdd=VDD):
    """(dcc_os, trim) that the two searches reach on a settled, noiseless plant.

    Each search keeps the highest code at which q = 0, or 0 when there is none.
    """
    for value in (before_error, offset, trim_step, os_step, vdd):
        if not math.isfinite(value):
            raise ValueError("plant figures must be finite")
    if trim_step <= 0 or os_step <= 0 or vdd <= 0:
        raise ValueError("steps and vdd must be positive")
    os_code = max([code for code in range(32) if threshold(offset, code, os_step) >= 0], default=0)
    level = threshold(offset, os_code, os_step)
    trim = max([code for code in range(64)
                if vdd * (duty(before_error, code, trim_step) - 0.5) <= level], default=0)
    return os_code, trim
