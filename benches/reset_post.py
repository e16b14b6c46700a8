"""Reset settling and overshoot from full scale"""

import os

import tacmeas

TOLERANCE_V = 1e-3
BASELINE_AT = 15e-9
NAMES = ["outp", "outn", "clr", "started", "stopped", "ovr_lv"]


def main():
    folder = tacmeas.checked_folder("reset")
    data = tacmeas.read_wrdata(os.path.join(folder, "reset.dat"), NAMES)
    time = data["time"]
    out = data["outp"] - data["outn"]
    vddd = float(max(data["clr"]))
    tacmeas.check_idle(data, BASELINE_AT, vddd)
    tacmeas.print_figures(tacmeas.reset_figures(time, out, data["clr"], BASELINE_AT, vddd, TOLERANCE_V))


if __name__ == "__main__":
    tacmeas.run(main)
