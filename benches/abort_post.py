"""Conversion after an over-range abort"""

import os

import tacmeas

SAMPLE_AFTER_STOP = 30e-9
NAMES = ["start_p", "start_n", "stop_p", "stop_n", "outp", "outn", "clr", "started", "stopped", "ovr_lv"]


def main():
    folder = tacmeas.checked_folder("abort")
    data = tacmeas.read_wrdata(os.path.join(folder, "abort.dat"), NAMES)
    vddd = float(max(data["clr"]))
    tacmeas.print_figures(tacmeas.abort_recovery_figures(data, vddd, SAMPLE_AFTER_STOP))


if __name__ == "__main__":
    tacmeas.run(main)
