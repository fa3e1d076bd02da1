# ============================================================================
# montecarlo.py  seeded mismatch ramps of the channel model
# ============================================================================
import dataclasses

import numpy as np

from model.channel import BITS, FIRST_CODE, WEIGHTS, sampled_ramp, solve

SEED = 20260
RAMPS = 1000

# ----------------------------------------------------------------------------
# Spreads
# ----------------------------------------------------------------------------
# Unit: the kit's sg13_hv NMOS mismatch (sg13g2_moshv_mismatch.lib) draws
# delvto with sg13g2_hv_nmos_delvto_mm = 7 mV um and factuo with
# sg13g2_hv_nmos_factuo_mm = 0.5% um, each over sqrt(W L) in um. The
# current of a 10u x 10u unit spreads by gm/ID x sigma(VT) and sigma(beta),
# with gm/ID from the bench's own replica unit at the same corner.
UNIT_VT_V_UM = 0.007
UNIT_BETA_UM = 0.005
UNIT_AREA_UM2 = 100.0

# RS: the kit's rppd mismatch (resistors_mod_mismatch.lib) sets
# smm_rsh = 1.5%, which Kit and Tool Notes, section 3, gives for a small
# device. Each of the four larger segments is drawn at that full spread,
# which overstates RS's spread. RS scales every step alike, so it moves no
# ramp's monotonicity.
RS_SEGMENTS = 4
RS_SEGMENT_SIGMA = 0.015

# Offset of VREFB: 1.2 mV of buffer offset over 20 seeds of the kit's
# mismatch models (design notes, section 12), and the divider's ratio,
# 1.0 mV at three sigma (Divra Architecture, section 5.2).
BUFFER_OFFSET_SIGMA_V = 1.2e-3
DIVIDER_SIGMA_V = 1.0e-3 / 3


@dataclasses.dataclass
class Spreads:
    unit: float                    # sigma(I)/I of one unit
    rs: float                      # sigma(RS)/RS
    offset_v: float                # sigma of VREF + VOS


def kit_unit_sigma(gm_id):
    vt = UNIT_VT_V_UM / np.sqrt(UNIT_AREA_UM2)
    beta = UNIT_BETA_UM / np.sqrt(UNIT_AREA_UM2)
    return float(np.hypot(gm_id * vt, beta))


def sampled_unit_sigma(errors):
    """Unit spread read from one seeded run's bit errors: bit i holds 2^i
    units, so 2^i e_i^2 estimates sigma(I)/I squared once for each bit."""
    return float(np.sqrt(np.mean(WEIGHTS * np.asarray(errors) ** 2)))


def spreads(unit_sigma):
    return Spreads(unit=unit_sigma, rs=RS_SEGMENT_SIGMA / np.sqrt(RS_SEGMENTS),
                   offset_v=float(np.hypot(BUFFER_OFFSET_SIGMA_V, DIVIDER_SIGMA_V)))


# ----------------------------------------------------------------------------
# Ramps
# ----------------------------------------------------------------------------
def settled_ramps(channel, spread, ramps=RAMPS, seed=SEED):
    """Settled VSOFT of codes 100 to 0 for each drawn ramp, one row a ramp."""
    generator = np.random.default_rng(seed)
    errors = generator.standard_normal((ramps, BITS)) * spread.unit / np.sqrt(WEIGHTS)
    rs = channel.rs_ohm * (1 + spread.rs * generator.standard_normal(ramps))
    vrefb = channel.vrefb_v + spread.offset_v * generator.standard_normal(ramps)
    codes = np.arange(FIRST_CODE, -1, -1)
    return solve(channel, codes, vrefb=vrefb, resistance=rs + channel.rout_ohm, errors=errors)


def monotonic_pct(settled, tau_s, divider=0):
    """Share of ramps in which VSOFT rises at every step, in percent, with
    each code held 2^DIV clocks."""
    sampled = sampled_ramp(settled, tau_s, divider)
    rising = np.all(np.diff(sampled, axis=-1) > 0, axis=-1)
    return 100.0 * float(np.mean(rising))
