"""Stage count and pumping capacitance of the calboost pump.

Equations from *High-Performance Integrated Charge Pumps*: section 1.4.1 (1.42) for N,
section 1.2 (1.20) for the rise time and (1.22) for R_EQ.
"""

import math
from dataclasses import dataclass

VDD = 1.08
POWER_GOOD = 2.5
POWER_GOOD_MAX = 2.6
FCLK = 25e6
CLOAD = 10e-12
RISE = 0.25e-6
UNIT = 1e-12


@dataclass(frozen=True)
class Pump:
    optimum_stages: float
    optimum_stages_max: float
    stages: int
    exact_total: float
    total: float
    stage_capacitance: float
    equivalent_resistance: float
    equivalent_capacitance: float
    rise: float
    rise_max: float


def optimum_stages(vx):
    return 4 / 3 * (vx - 1)


def rise_time(stages, total, vx, period=1 / FCLK, load=CLOAD, vx0=0.0):
    """Equation (1.20) with C_EQ = CT/3."""
    return period * stages**2 * (load + total / 3) / total * math.log((stages + 1 - vx0) / (stages + 1 - vx))


def total_for_rise(stages, vx, rise, period=1 / FCLK, load=CLOAD, vx0=0.0):
    """Equation (1.20) solved for CT."""
    if vx >= stages + 1:
        raise ValueError(f"{stages} stages never reach vx = {vx:.3f}")
    ratio = rise / (period * stages**2 * math.log((stages + 1 - vx0) / (stages + 1 - vx)))
    if ratio <= 1 / 3:
        raise ValueError(f"{stages} stages can't rise in {rise * 1e6:g} us at any capacitance")
    return load / (ratio - 1 / 3)


def size_pump(vdd=VDD, power_good=POWER_GOOD, power_good_max=POWER_GOOD_MAX, fclk=FCLK, load=CLOAD,
              rise=RISE, unit=UNIT):
    vx, vx_max = power_good / vdd, power_good_max / vdd
    optimum, optimum_max = optimum_stages(vx), optimum_stages(vx_max)
    stages = math.ceil(max(optimum, optimum_max))

    # Size at the highest threshold, in whole units shared equally by the stages
    exact = total_for_rise(stages, vx_max, rise, 1 / fclk, load)
    units = math.ceil(exact / unit - 1e-9)
    units += -units % stages
    total = units * unit
    stage_capacitance = total / stages

    return Pump(
        optimum_stages=optimum,
        optimum_stages_max=optimum_max,
        stages=stages,
        exact_total=exact,
        total=total,
        stage_capacitance=stage_capacitance,
        equivalent_resistance=stages / (stage_capacitance * fclk),
        equivalent_capacitance=total / 3,
        rise=rise_time(stages, total, vx, 1 / fclk, load),
        rise_max=rise_time(stages, total, vx_max, 1 / fclk, load),
    )


def main():
    pump = size_pump()
    print(f"VDD {VDD} V, fclk {FCLK / 1e6:g} MHz, CL {CLOAD * 1e12:g} pF, rise target {RISE * 1e6:g} us")
    print(f"optimum N at {POWER_GOOD} V:  {pump.optimum_stages:.3f}")
    print(f"optimum N at {POWER_GOOD_MAX} V:  {pump.optimum_stages_max:.3f}")
    print(f"N:                  {pump.stages}")
    print(f"CT for the target:  {pump.exact_total * 1e12:.2f} pF")
    print(f"CT:                 {pump.total * 1e12:g} pF")
    print(f"C per stage:        {pump.stage_capacitance * 1e12:g} pF")
    print(f"R_EQ:               {pump.equivalent_resistance / 1e3:.3g} kOhm")
    print(f"C_EQ:               {pump.equivalent_capacitance * 1e12:.3g} pF")
    print(f"ideal rise to {POWER_GOOD} V: {pump.rise * 1e6:.3f} us")
    print(f"ideal rise to {POWER_GOOD_MAX} V: {pump.rise_max * 1e6:.3f} us")


if __name__ == "__main__":
    main()
