"""Figures of the whole-circuit transient"""

import os

import tacmeas

NAMES = ["start_p", "start_n", "stop_p", "stop_n", "outp", "outn", "strobe", "overrange",
         "ovr_lv", "ovr", "intp", "vref", "vdda", "vddd", "i_vdda", "i_vddd"] + [f"dither{bit}" for bit in range(8)]


def main():
    folder = tacmeas.checked_folder("tb")
    data = tacmeas.read_wrdata(os.path.join(folder, "tb.dat"), NAMES)
    vdd = float(data["vdda"][-1])
    vddd = float(data["vddd"][-1])
    figures = tacmeas.tb_figures(data, vdd, vddd)

    # check that each strobed result carries its own code's dither
    strobes = tacmeas.crossings(data["time"], data["strobe"], 0.5 * vddd)
    codes = tacmeas.strobed_codes(data, strobes, vddd)
    count = figures["strobes"]
    figures |= tacmeas.dither_figures([figures[f"held{n}_ns"] for n in range(1, count + 1)],
                                      [figures[f"held{n}_v"] for n in range(1, count + 1)],
                                      [figures[f"idle{n}_v"] for n in range(1, count + 1)], codes)
    for number, code in enumerate(codes, 1):
        figures[f"code{number}"] = code

    # take active power over the three conversions and the abort
    figures["active_mw"] = tacmeas.average_power_mw(data, 990e-9, 1565e-9)
    tacmeas.print_figures(figures)


if __name__ == "__main__":
    tacmeas.run(main)
