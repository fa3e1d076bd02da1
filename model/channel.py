# ============================================================================
# channel.py  VSOFT of the channel from its fitted parameters
# ============================================================================
"""The channel's static transfer, settling and noise.

    VSOFT(code) = VREFB - (RS + ROUT) x sum_i b_i x I_i(VSOFT)
    VREFB       = VREF + VOS
    I_i(V)      = 2^i x I0 x g(V) x (1 + e_i)

g(V) is the DAC's compliance, 1 at VSOFT = 0.8 V, falling to 0 at 0 V as
the cascodes and then the units leave saturation. VSOFT appears on both
sides, so each code is solved by bisection.
"""
import dataclasses

import numpy as np

BITS = 7
WEIGHTS = 2.0 ** np.arange(BITS)
FIRST_CODE = 100
CLOCK_S = 2.5e-6
BOLTZMANN = 1.380649e-23
KELVIN = 273.15
BISECTIONS = 48


@dataclasses.dataclass
class Channel:
    vref_v: float                  # divider output
    vos_v: float                   # buffer offset, VREFB - VREF with no load
    rs_ohm: float                  # RS
    rout_ohm: float                # buffer output resistance
    i0_a: float                    # unit current at VSOFT = 0.8 V
    knee_v: np.ndarray             # VSOFT grid of g
    knee: np.ndarray               # g(VSOFT), 1 at 0.8 V
    errors: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(BITS))
    tau_s: float = 0.0             # step settling time constant
    temp_c: float = 27.0
    noise_hz: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(0))
    divider_v2hz: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(0))
    buffer_v2hz: np.ndarray = dataclasses.field(default_factory=lambda: np.zeros(0))

    @property
    def vrefb_v(self):
        return self.vref_v + self.vos_v

    def compliance(self, volts):
        return np.interp(volts, self.knee_v, self.knee)

    def bit_currents(self, volts):
        """I_i at each VSOFT in volts, one column a bit."""
        shape = np.asarray(volts)[..., None]
        return WEIGHTS * self.i0_a * self.compliance(shape) * (1 + self.errors)

    def vsoft(self, codes):
        """VSOFT for each code, in volts."""
        return solve(self, codes)

    def rs_noise_v2hz(self):
        return 4 * BOLTZMANN * (self.temp_c + KELVIN) * self.rs_ohm

    def noise_v2hz(self):
        """VSOFT noise density: divider, buffer and RS through the RS filter pole."""
        pole = 1 + (2 * np.pi * self.noise_hz * self.tau_s) ** 2
        return (self.divider_v2hz + self.buffer_v2hz + self.rs_noise_v2hz()) / pole

    def noise_rms_v(self):
        density = self.noise_v2hz()
        return float(np.sqrt(np.sum((density[1:] + density[:-1]) / 2 * np.diff(self.noise_hz))))


def bits_of(codes):
    """b_i of each code, one column a bit."""
    codes = np.asarray(codes, dtype=int)
    return (codes[..., None] >> np.arange(BITS)) & 1


def solve(channel, codes, vrefb=None, resistance=None, errors=None):
    """VSOFT of each code, with optional arrays of VREFB, RS + ROUT and bit
    errors that broadcast against the codes (one row a Monte Carlo ramp).

    VSOFT - VREFB + R x I0 x W x g(VSOFT) = 0 rises with VSOFT, is negative
    at 0 V (g(0) is about 0) and not negative at VREFB, so bisection between
    the two always finds the one root.
    """
    vrefb = channel.vrefb_v if vrefb is None else np.asarray(vrefb)[..., None]
    if resistance is None:
        resistance = channel.rs_ohm + channel.rout_ohm
    else:
        resistance = np.asarray(resistance)[..., None]
    errors = channel.errors if errors is None else np.asarray(errors)[..., None, :]
    weight = np.sum(bits_of(codes) * WEIGHTS * (1 + errors), axis=-1)
    drop = resistance * channel.i0_a * weight

    low = np.zeros(np.broadcast(vrefb, drop).shape)
    high = low + vrefb
    for _ in range(BISECTIONS):
        middle = (low + high) / 2
        above = middle - vrefb + drop * channel.compliance(middle) > 0
        high = np.where(above, middle, high)
        low = np.where(above, low, middle)
    return (low + high) / 2


def sampled_ramp(settled, tau_s, divider):
    """VSOFT at the end of each code of a ramp from code 100, each code held
    2^DIV clocks, from the settled values (last axis, code 100 first).
    VSOFT starts from 0 V, where the clamp held it during START."""
    hold = np.exp(-(2 ** divider) * CLOCK_S / tau_s) if tau_s > 0 else 0.0
    sampled = np.empty_like(settled)
    previous = np.zeros(settled.shape[:-1])
    for index in range(settled.shape[-1]):
        previous = settled[..., index] + (previous - settled[..., index]) * hold
        sampled[..., index] = previous
    return sampled
