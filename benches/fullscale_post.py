"""Over-range trips in a full-scale conversion"""

import os

import tacmeas

NAMES = ["start_p", "start_n", "stop_p", "stop_n", "ovr", "intp", "vref", "vth", "vdda", "clr", "started",
         "stopped", "ovr_lv"]


def main():
    folder = tacmeas.checked_folder("fullscale")
    data = tacmeas.read_wrdata(os.path.join(folder, "fullscale.dat"), NAMES)
    start, stop = tacmeas.edges(data, 1)
    tacmeas.check_idle(data, start[0], float(max(data["clr"])))

    # count trips from the start edge to the end of the hold
    figures = tacmeas.fullscale_figures(data, start[0], float(data["vdda"][-1]))
    figures["interval_ns"] = (stop[0] - start[0]) * 1e9
    tacmeas.print_figures(figures)


if __name__ == "__main__":
    tacmeas.run(main)
