"""Power-down current on vdda without the logic supply"""

import os

import tacmeas


def main():
    text = tacmeas.read_log(os.environ.get("SIGNOFF_DIR", "."))
    tacmeas.print_figures(tacmeas.powerdown_novddd_figures(text))


if __name__ == "__main__":
    tacmeas.run(main)
