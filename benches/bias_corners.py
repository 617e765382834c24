"""Run bias_currents.sp at tt, ss and ff and print each output current."""
import os
import re
import sys

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import sky130_corner

NAMES = ["i_vco", "i_cml1", "i_cml2", "i_if", "i_buf", "i_amp", "p_bias", "off_vco", "off_amp"]


def parse(text):
    values = {}
    for name in NAMES:
        match = re.search(rf"^{name}\s*=\s*(\S+)", text, re.M)
        if not match:
            raise ValueError(f"{name} missing from the ngspice output")
        values[name] = float(match.group(1).rstrip(","))
    return values


def main():
    here = os.path.dirname(os.path.abspath(__file__))
    folder = sys.argv[1] if len(sys.argv) > 1 else "/tmp/soalo_bias"
    deck = open(os.path.join(here, "bias_currents.sp")).read()
    deck = deck.replace("../spice/", os.path.join(here, "..", "spice") + "/")
    print("corner  " + "  ".join(f"{n:>8}" for n in NAMES[:6]) + "   p_bias   off_max")
    for corner in ("tt", "ss", "ff"):
        values = parse(sky130_corner.run(sky130_corner.set_corner(deck, corner), folder, f"bias_{corner}"))
        currents = "  ".join(f"{values[n] * 1e6:6.2f}uA" for n in NAMES[:6])
        print(f"{corner:6}  {currents}  {values['p_bias'] * 1e3:5.3f}mW  {max(values['off_vco'], values['off_amp']) * 1e9:.3f}nA")


if __name__ == "__main__":
    main()
