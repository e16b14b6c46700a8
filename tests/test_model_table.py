"""Tests of the real-number model's DAC table and line decoding"""

import os
import subprocess
import tempfile
import unittest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
CASES = os.path.join(ROOT, "tests", "cases")
MODEL = os.path.join(ROOT, "logic", "tac_model.sv")

# powered model held in reset, with the DAC lines set from the bench, printing the dither it adds
PROBE = r"""
`timescale 1ns/1ps
module probe;
    real outp, outn;
    logic started, stopped, ovr;
    logic [6:0] therm = 7'b0001111;
    logic [4:0] bin = 5'd0;

    tac_model #(.dac_table(`TABLE), .update_step_ns(1.0)) model (
        .vdda(3.3), .vssa(0.0), .vddd(1.2), .vssd(0.0),
        .start_p(1.1), .start_n(1.3), .stop_p(1.1), .stop_n(1.3),
        .iref(20.0e-6), .vcm(0.6), .outp(outp), .outn(outn),
        .arm(1'b0), .clr(1'b1), .pd_lv(1'b0), .boost_lv(1'b0),
        .dac_therm(therm), .dac_bin(bin), .shift_off(1'b0),
        .started(started), .stopped(stopped), .ovr_lv(ovr)
    );

    task automatic show(input logic [6:0] therm_lines, input logic [4:0] bin_lines);
        therm = therm_lines;
        bin = bin_lines;
        #(200.0);
        $display("dither %b %b %.6f", therm_lines, bin_lines, 1000.0 * (outp - outn) - model.pedestal_mv);
    endtask

    initial begin
        show(7'b0000000, 5'b00000);
        show(7'b1111111, 5'b11111);
        show(7'b0001111, 5'b00000);
        show(7'b0000111, 5'b00101);
        show(7'b0000000, 5'b00001);
        show(7'b0000000, 5'b10000);
        show(7'b0000101, 5'b00000);
        $display("code_errors = %0d", model.code_errors);
        $finish;
    end
endmodule
"""


def run_probe(table):
    """Compile and run the probe with a table path ('' for none), returning (return code, output)"""
    with tempfile.TemporaryDirectory() as folder:
        source = os.path.join(folder, "probe.sv")
        with open(source, "w") as file:
            file.write(PROBE)
        binary = os.path.join(folder, "probe.vvp")
        compiled = subprocess.run(["iverilog", "-g2012", "-Wno-timescale", "-s", "probe", f'-DTABLE="{table}"',
                                   "-o", binary, source, MODEL], capture_output=True, text=True)
        if compiled.returncode != 0:
            raise RuntimeError(f"iverilog failed:\n{compiled.stdout}{compiled.stderr}")
        run = subprocess.run(["vvp", "-n", binary], capture_output=True, text=True)
        return run.returncode, run.stdout + run.stderr


def dithers(output):
    values = {}
    for line in output.splitlines():
        fields = line.split()
        if fields[:1] == ["dither"]:
            values[(fields[1], fields[2])] = float(fields[3])
    return values


def read_table(name):
    table = {}
    with open(os.path.join(CASES, name)) as file:
        for line in file:
            if line.strip() and not line.startswith("#"):
                code, value = line.split()
                table[int(code)] = float(value)
    return table


class NominalDither(unittest.TestCase):
    def test_ends_and_mid_scale_of_the_nominal_line(self):
        status, output = run_probe("")
        self.assertEqual(status, 0, output)
        values = dithers(output)
        self.assertAlmostEqual(values[("0000000", "00000")], -37.5, places=3)
        self.assertAlmostEqual(values[("1111111", "11111")], 37.5, places=3)
        self.assertAlmostEqual(values[("0001111", "00000")], 0.5 * 75.0 / 255, places=3)

    def test_binary_lines_keep_their_weight(self):
        values = dithers(run_probe("")[1])
        step = 75.0 / 255
        self.assertAlmostEqual(values[("0000000", "00001")] - values[("0000000", "00000")], step, places=3)
        self.assertAlmostEqual(values[("0000000", "10000")] - values[("0000000", "00000")], 16 * step, places=3)


class TableDither(unittest.TestCase):
    def test_each_code_takes_its_line_of_the_table(self):
        status, output = run_probe(os.path.join(CASES, "dac_table.txt"))
        self.assertEqual(status, 0, output)
        values = dithers(output)
        table = read_table("dac_table.txt")
        self.assertAlmostEqual(values[("0000111", "00101")], table[101], places=3)
        self.assertAlmostEqual(values[("1111111", "11111")], table[255], places=3)
        self.assertAlmostEqual(values[("0000000", "10000")], table[16], places=3)

    def test_invalid_thermometer_lines_are_reported(self):
        status, output = run_probe(os.path.join(CASES, "dac_table.txt"))
        self.assertIn("code_errors = 1", output)
        self.assertIn("no thermometer", output)
        # the invalid lines leave the last valid code in place
        table = read_table("dac_table.txt")
        self.assertAlmostEqual(dithers(output)[("0000101", "00000")], table[16], places=3)


class BadTables(unittest.TestCase):
    def assert_refused(self, table, message):
        status, output = run_probe(table)
        self.assertNotEqual(status, 0, output)
        self.assertIn(message, output)
        self.assertNotIn("code_errors", output)

    def test_garbled_line_fails(self):
        self.assert_refused(os.path.join(CASES, "dac_table_garbled.txt"), "line 4 is not")

    def test_missing_code_fails(self):
        self.assert_refused(os.path.join(CASES, "dac_table_short.txt"), "no value for code 3")

    def test_repeated_code_fails(self):
        self.assert_refused(os.path.join(CASES, "dac_table_repeated.txt"), "gives code 1 again")

    def test_missing_file_fails(self):
        self.assert_refused(os.path.join(CASES, "no_such_table.txt"), "cannot open")


if __name__ == "__main__":
    unittest.main()
