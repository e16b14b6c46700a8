"""Whether the IDLE operating point came from the circuit"""

import os

import tacmeas


def main():
    text = tacmeas.read_log(os.environ.get("SIGNOFF_DIR", "."))
    vddd = float(os.environ.get("SIGNOFF_VDDD", "nan"))
    tacmeas.print_figures(tacmeas.idle_point_figures(text, vddd))


if __name__ == "__main__":
    tacmeas.run(main)
