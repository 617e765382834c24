"""Open-loop crossover and phase margin of the loop with the values of spice/loop_filter.spice."""

import numpy as np

C1, R2, C2, R3, C3 = 0.85e-12, 20.7e3, 50e-12, 4.0e3, 2.0e-12
PUMP = 150e-6
GAIN_HZ_PER_V = 35e6
DIVIDE = 16.4
PERIOD = 10e-9


def open_loop(frequency, resistance=1.0, capacitance=1.0, pump=PUMP):
    s = 2j * np.pi * frequency
    r2, r3 = R2 * resistance, R3 * resistance
    c1, c2, c3 = C1 * capacitance, C2 * capacitance, C3 * capacitance
    admittance = s * c1 + 1 / (r2 + 1 / (s * c2)) + 1 / (r3 + 1 / (s * c3))
    third_pole = 1 / (1 + s * r3 * c3)
    # half a reference period of sampling delay
    sampling = np.exp(-s * PERIOD / 2)
    return pump / admittance * third_pole * GAIN_HZ_PER_V / (2j * np.pi * frequency) / DIVIDE * sampling


def crossover_and_margin(**corner):
    frequency = np.logspace(5, 8, 300001)
    gain = open_loop(frequency, **corner)
    index = int(np.argmin(np.abs(np.abs(gain) - 1)))
    return frequency[index], 180 + np.degrees(np.angle(gain[index]))


if __name__ == "__main__":
    # icp*r2 is held constant by the vdd/R pump unit, so the pump scales against the resistors
    cases = {
        "nominal": {},
        "resistors -15 %, MIM -11 %": {"resistance": 0.85, "capacitance": 0.89, "pump": PUMP / 0.85},
        "resistors +14 % and hot, MIM +11.5 %": {"resistance": 1.14 * (1 + 0.51e-3 * 58), "capacitance": 1.115, "pump": PUMP / (1.14 * (1 + 0.51e-3 * 58))},
    }
    for name, corner in cases.items():
        crossover, margin = crossover_and_margin(**corner)
        print(f"{name}: crossover {crossover / 1e6:.3f} MHz, phase margin {margin:.1f} deg")
