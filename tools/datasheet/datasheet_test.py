import contextlib
import io
import os
import shutil
import tempfile
import unittest

import datasheet
from datasheet import DatasheetError

ROOT = os.path.abspath(os.path.join(os.path.dirname(__file__), "..", ".."))
CASES = os.path.join(ROOT, "tests", "cases", "datasheet")
RECORDS = os.path.join(CASES, "records")

# files of the project that the datasheet's static sections read
PROJECT_SOURCES = ["README.md", "cells/tx_slice.sp", "cells/tx_replica.sp", "cells/tx_cmp.sp",
                   "rtl/tx_top.sv", "rtl/tx_regs.sv", "doc/logic.rst"]


def record(name):
    return datasheet.read_record(os.path.join(RECORDS, name))


class MarginTest(unittest.TestCase):
    def test_lower_limit(self):
        self.assertAlmostEqual(datasheet.margin(53.5, 40, None), 13.5)
        self.assertAlmostEqual(datasheet.margin(45.0, 40, None), 5.0)

    def test_upper_limit(self):
        self.assertAlmostEqual(datasheet.margin(0.2, None, 0.8), 0.6)
        self.assertAlmostEqual(datasheet.margin(1.5, None, 2), 0.5)

    def test_two_sided_takes_the_nearer_limit(self):
        self.assertAlmostEqual(datasheet.margin(54.0, 45, 55), 1.0)
        self.assertAlmostEqual(datasheet.margin(46.5, 45, 55), 1.5)
        self.assertAlmostEqual(datasheet.margin(-5.1, -10, 10), 4.9)

    def test_broken_limit_is_negative(self):
        self.assertAlmostEqual(datasheet.margin(38.0, 40, None), -2.0)
        self.assertAlmostEqual(datasheet.margin(0.9, None, 0.8), -0.1)
        self.assertAlmostEqual(datasheet.margin(56.0, 45, 55), -1.0)

    def test_no_limit_fails(self):
        with self.assertRaises(DatasheetError):
            datasheet.margin(1.0, None, None)

    def test_worst_in_both_orders(self):
        for values in ([48.85, 49.64, 49.1], [49.1, 49.64, 48.85]):
            value, distance = datasheet.worst(values, 45, 55)
            self.assertEqual(value, 48.85)
            self.assertAlmostEqual(distance, 3.85)
        for values in ([54.0, 46.5], [46.5, 54.0]):
            self.assertEqual(datasheet.worst(values, 45, 55)[0], 54.0)
        for values in ([1.2, 1.6], [1.6, 1.2]):
            self.assertEqual(datasheet.worst(values, None, 2)[0], 1.6)
        for values in ([50.7, 53.5], [53.5, 50.7]):
            self.assertEqual(datasheet.worst(values, 40, None)[0], 50.7)

    def test_worst_of_nothing_fails(self):
        with self.assertRaises(DatasheetError):
            datasheet.worst([], 40, None)

    def test_movement_is_margin_gained(self):
        self.assertAlmostEqual(datasheet.movement(13.5, 10.7), -2.8)
        self.assertAlmostEqual(datasheet.movement(3.6, 3.85), 0.25)

    def test_numbers(self):
        self.assertEqual(datasheet.number(53.5214), "53.52")
        self.assertEqual(datasheet.number(0.0906848), "0.09068")
        self.assertEqual(datasheet.number(-132.89), "-132.9")
        self.assertEqual(datasheet.number(0), "0")
        self.assertEqual(datasheet.signed(-0.25), "-0.25")
        self.assertEqual(datasheet.signed(0.25), "+0.25")
        self.assertEqual(datasheet.limit_text(45, 55), "45 to 55")
        self.assertEqual(datasheet.limit_text(None, 0.8), "at most 0.8")


class RowSettingTest(unittest.TestCase):
    def entry(self, at):
        return {"name": "skew_wl", "figure": "skew.main_post_skew_ps", "max": 2, "unit": "ps", "corners": ["ss"],
                "at": at}

    def test_row_held_at_doubled_wire(self):
        row = datasheet.make_row(self.entry({"wl": [2]}), ["tt", "ss", "ff"], True, "tx.toml")
        self.assertEqual(row.wire, 2)
        self.assertIsNone(row.temps)
        self.assertEqual(row.wheres({}), [("ss", None, "ss wl=2")])

    def test_temperature_and_wire_together(self):
        row = datasheet.make_row(self.entry({"temp": [-40], "wl": 2}), ["tt", "ss", "ff"], True, "tx.toml")
        self.assertEqual(row.wheres({}), [("ss", -40, "ss temp=-40 wl=2")])

    def test_other_settings_fail(self):
        for at in ({"vdd": [0.7]}, {}, {"wl": [1, 2]}):
            with self.assertRaises(DatasheetError):
                datasheet.make_row(self.entry(at), ["tt", "ss", "ff"], True, "tx.toml")

    def test_where_labels_read_alike(self):
        self.assertEqual(datasheet.where_text("ss wl=2.0", "x"), "ss wl=2")
        self.assertEqual(datasheet.where_text("ss wl=2", "x"), "ss wl=2")
        self.assertEqual(datasheet.where_text("ss temp=-40.0", "x"), "ss temp=-40")
        self.assertEqual(datasheet.where_text("ss temp=-40 wl=2.0", "x"), "ss temp=-40 wl=2")
        self.assertEqual(datasheet.where_text("tt", "x"), "tt")
        self.assertNotEqual(datasheet.where_text("ss wl=1", "x"), datasheet.where_text("ss wl=2", "x"))

    def test_garbled_where_fails(self):
        for where in ("", "ss wl=", "ss wl=two", "ss 2.0", "ss wl=2=3"):
            with self.assertRaises(DatasheetError):
                datasheet.where_text(where, "x")


class RecordTest(unittest.TestCase):
    def test_good_record(self):
        good = record("good.txt")
        self.assertEqual(good.values("pullup_ohm"), [48.85, 49.64])
        self.assertAlmostEqual(good.value("settle_ns"), 0.0906848)
        self.assertEqual(good.command(), "make wireload: signoff sim signoff/tx.toml zout --corner ss --at wl=2")
        self.assertEqual(good.exit_status(), 1)
        self.assertEqual(good.verdicts(), {"zout_pullup": "met", "wake": "missed", "energy": "not measured"})

    def test_figure_printed_twice_is_not_one_value(self):
        with self.assertRaises(DatasheetError):
            record("good.txt").value("pullup_ohm")

    def test_missing_figure(self):
        with self.assertRaisesRegex(DatasheetError, "no figure pulldown_ohm"):
            record("good.txt").values("pulldown_ohm")

    def test_bad_records(self):
        for name, message in (("garbled.txt", r"garbled.txt:4: unparsed line"),
                              ("nan.txt", r"nan.txt:3: unparsed line"),
                              ("error_line.txt", r"error_line.txt:4: unparsed line"),
                              ("empty.txt", "empty record"),
                              ("no_command.txt", "names its command"),
                              ("comments_only.txt", "no figures"),
                              ("absent.txt", "no such record")):
            with self.subTest(name=name), self.assertRaisesRegex(DatasheetError, message):
                record(name)

    def test_garbled_verdict(self):
        with self.assertRaisesRegex(DatasheetError, "unparsed verdict"):
            record("verdict_garbled.txt").verdicts()

    def test_commands_of_make_targets(self):
        lane = record("energy_together.txt")
        self.assertEqual(lane.command(), "make lane CORNER=tt CHANNEL=long")
        self.assertEqual(lane.exit_status(), 0)


class EnergyTest(unittest.TestCase):
    def test_split_supplies(self):
        parts, cmos, legs, total = datasheet.energy_by_block(record("energy_split.txt"))
        self.assertEqual(parts, [0.0123, 0.0291, 0.0712])
        self.assertAlmostEqual(cmos, 0.1126)
        self.assertAlmostEqual(legs, 0.0925)
        self.assertAlmostEqual(total, 0.2051)

    def test_supplies_together(self):
        parts, cmos, legs, total = datasheet.energy_by_block(record("energy_together.txt"))
        self.assertIsNone(parts)
        self.assertAlmostEqual(cmos, 0.106884)

    def test_total_twice_the_parts_fails(self):
        with self.assertRaisesRegex(DatasheetError, "add up"):
            datasheet.energy_by_block(record("energy_sum_wrong.txt"))

    def test_partly_split_fails(self):
        with self.assertRaisesRegex(DatasheetError, "only"):
            datasheet.energy_by_block(record("energy_partial.txt"))


class SweepTest(unittest.TestCase):
    def test_sweep(self):
        sweep = datasheet.deemph_sweep(datasheet.read_record(os.path.join(CASES, "project/runs/deemph_ss.txt")))
        self.assertEqual([code for code, _ in sweep], list(range(24)))
        self.assertAlmostEqual(sweep[0][1], -0.3)
        self.assertAlmostEqual(sweep[23][1], 10.7181)

    def test_missing_code_fails(self):
        with self.assertRaisesRegex(DatasheetError, r"missing \[12\]"):
            datasheet.deemph_sweep(record("deemph_missing_code.txt"))

    def test_code_beyond_the_range_fails(self):
        with self.assertRaisesRegex(DatasheetError, r"beyond 23 \[24\]"):
            datasheet.deemph_sweep(record("deemph_extra_code.txt"))


class WindowTest(unittest.TestCase):
    def test_margins_inside_the_window(self):
        early, late = datasheet.window_margins(41.5, 150.25, -117.3, 220.2)
        self.assertAlmostEqual(early, 158.8)
        self.assertAlmostEqual(late, 69.95)

    def test_arrival_outside_the_window_is_negative(self):
        early, late = datasheet.window_margins(-130.0, 230.0, -117.3, 220.2)
        self.assertAlmostEqual(early, -12.7)
        self.assertAlmostEqual(late, -9.8)

    def test_swapped_arrival_or_window_fails(self):
        with self.assertRaises(DatasheetError):
            datasheet.window_margins(150.25, 41.5, -117.3, 220.2)
        with self.assertRaises(DatasheetError):
            datasheet.window_margins(41.5, 150.25, 220.2, -117.3)

    def test_lane_summary(self):
        summary = datasheet.lane_summary(datasheet.read_record(
            os.path.join(CASES, "project", "runs", "lane20_ss_long.txt")))
        self.assertEqual(summary, ["134", "3", "31.5", "0.52"])

    def test_errors_beyond_the_bits_fail(self):
        record = datasheet.Record("x", ["command: x"], {"bits": [3.0], "errors": [5.0], "eye_height_mv": [1.0],
                                                        "eye_width_ui": [0.1]})
        with self.assertRaises(DatasheetError):
            datasheet.lane_summary(record)


class ProjectTest(unittest.TestCase):
    def setUp(self):
        scratch = os.environ.get("DATASHEET_SCRATCH")
        if scratch:
            self.root = os.path.join(os.path.abspath(scratch), self.id().rsplit(".", 1)[-1])
            shutil.rmtree(self.root, ignore_errors=True)
        else:
            self.root = os.path.join(tempfile.mkdtemp(), "project")
            self.addCleanup(shutil.rmtree, os.path.dirname(self.root))
        shutil.copytree(os.path.join(CASES, "project"), self.root)
        for relative in PROJECT_SOURCES:
            os.makedirs(os.path.dirname(os.path.join(self.root, relative)), exist_ok=True)
            shutil.copy(os.path.join(ROOT, relative), os.path.join(self.root, relative))
        for plot in [plot for plot, _ in datasheet.PLOTS] + [datasheet.FLOW_LAYOUT]:
            with open(os.path.join(self.root, plot), "wb") as handle:
                handle.write(b"\x89PNG\r\n\x1a\n")
        self.out = os.path.join(self.root, "doc", "datasheet.rst")

    def build(self):
        return datasheet.Datasheet(self.root, "runs/wireload").build(os.path.dirname(self.out))

    def main(self):
        with contextlib.redirect_stdout(io.StringIO()), contextlib.redirect_stderr(io.StringIO()):
            return datasheet.main(["--root", self.root, "--out", self.out])

    def path(self, relative):
        return os.path.join(self.root, relative)

    def edit(self, relative, old, new):
        with open(self.path(relative)) as handle:
            text = handle.read()
        self.assertIn(old, text)
        with open(self.path(relative), "w") as handle:
            handle.write(text.replace(old, new))

    def row_of(self, text, name, where):
        lines = text.splitlines()
        for index, line in enumerate(lines):
            if line == f"   * - ``{name}``" and lines[index + 1] == f"     - {where}":
                return [cell[7:] for cell in lines[index + 1:index + 10]]
        self.fail(f"no row {name} at {where}")

    def test_eyes_by_pattern_need_every_figure(self):
        self.edit("runs/model_bench_ff.txt", "eye_height_1e12_long_mv = 68.2\n", "")
        self.assertNotEqual(self.main(), 0)
        self.edit("runs/model_bench_ff.txt", "worst_eye_long_mv", "eye_height_1e12_long_mv = 68.2\nworst_eye_long_mv")
        self.assertEqual(self.main(), 0)
        os.remove(self.path("runs/lane_worst_ss.txt"))
        self.assertNotEqual(self.main(), 0)

    def test_writes_the_datasheet(self):
        self.assertEqual(self.main(), 0)
        with open(self.out) as handle:
            text = handle.read()
        self.assertTrue(text.startswith(".. Generated by make datasheet"))

        # eyes by pattern: the lane's PRBS-7 eye from the sign-off values, the model's from its record
        lines = text.splitlines()
        start = lines.index("   * - ss", lines.index("Eyes by pattern"))
        self.assertEqual([cell[7:] for cell in lines[start:start + 9]],
                         ["ss", "53.52", "69.4", "57.8", "0.649", "55.1", "64.7", "-40", "runs/model_bench_ss.txt"])
        self.assertIn("an eye of 80.1 mV against the model's 79.5 mV on the same bits", " ".join(lines))
        self.assertIn("the two targets lie 67.1 mV apart (model)", " ".join(lines))

        # two-sided row, worst of three cases at each wire load
        self.assertEqual(self.row_of(text, "zout_pullup", "ss"),
                         ["ss", "45 to 55 ohm", "48.85", "3.85", "48.6", "3.6", "-0.25", "holds", "zout_ss"])
        self.assertEqual(self.row_of(text, "zout_pullup", "ff"),
                         ["ff", "45 to 55 ohm", "51.67", "3.33", "51.88", "3.12", "-0.21", "holds", "zout_ff"])
        self.assertEqual(self.row_of(text, "zout_pullup_ss_cold", "ss temp=-40"),
                         ["ss temp=-40", "45 to 55 ohm", "48.36", "3.36", "48.12", "3.12", "-0.24", "holds",
                          "zout_ss_temp-40"])
        self.assertEqual(self.row_of(text, "eye_height", "ss"),
                         ["ss", "at least 40 mV", "53.52", "13.52", "50.72", "10.72", "-2.8", "holds", "lane_ss"])
        self.assertEqual(self.row_of(text, "energy", "tt"),
                         ["tt", "at most 0.8 pJ/bit", "0.1989", "0.6011", "0.2051", "0.5949", "-0.006176", "holds",
                          "lane_tt"])
        self.assertEqual(self.row_of(text, "model_agreement", "ss"),
                         ["ss", "at most 20 %", "40.59", "-20.59", "48.36", "-28.36", "-7.77", "fails", "lane_ss"])
        self.assertEqual(self.row_of(text, "train_cold_long", "ss"),
                         ["ss", "at most 50 us", "10.59", "39.41", "10.9", "39.1", "-0.314", "holds", "model_ss"])
        self.assertIn("At wl = 2 these fail: ``model_agreement`` at ss (margin -28.36 %, failing at wl = 1 too).",
                      " ".join(text.split()))

        # model rows in their own group, rows without transistors left out
        self.assertLess(text.index("Training on the link model (model)"), text.index("``train_cold_long``\n     - tt"))
        self.assertNotIn("``logic_failures``\n     - tt\n     - at most", text)
        self.assertIn("``ber_long_estimate``", text)

        # serialiser budget named as the bench prints it
        self.assertIn("53.82 (setup_w0_ps)", text)
        self.assertIn("51.2 (setup_w0_ps)", text)
        self.assertIn("64.16 (hold_w1_ps)", text)
        self.assertIn("61.4 (hold_w3_ps)", text)
        self.assertIn("-2.62", text)

        # energy in both forms, runs named
        self.assertIn("not split", text)
        self.assertIn("``make wireload: signoff sim signoff/tx.toml zout --corner tt --at temp=25 --at wl=2``", text)
        self.assertIn("the flow is not built in the test input", text)
        self.assertIn(".. figure:: bathtub_ss_long.png", text)

        # the flow, the lane at the window's ends and the 20 Gb/s lane
        flat = " ".join(text.split())
        self.assertIn("- Margin to the start of the latch-muxes' window - 159.2 - ps", flat)
        self.assertIn("- Margin to the end of the latch-muxes' window - 69.55 - ps", flat)
        self.assertIn(".. figure:: flow_layout.png", text)
        self.assertIn("* - Late - 150.2 - 149.7 - 133 - 0 - 53.1 - 0.71 - runs/lane_window_ss_late.txt", flat)
        self.assertIn("* - ss - 134 - 3 - 31.5 - 0.52 - 0.17 - 22 - 115, 113 - runs/lane20_ss_long.txt", flat)

    def test_missing_flow_record_fails(self):
        os.remove(self.path("runs/flow.txt"))
        self.assertEqual(self.main(), 1)
        self.assertFalse(os.path.exists(self.out))

    def test_window_run_off_the_flow_arrival_fails(self):
        self.edit("runs/lane_window_ss_early.txt", "target_arrival_ps = 41.5", "target_arrival_ps = 40.5")
        with self.assertRaises(DatasheetError):
            self.build()

    def test_missing_20g_corner_fails(self):
        os.remove(self.path("runs/lane20_ff_long.txt"))
        with self.assertRaises(DatasheetError):
            self.build()

    def test_missing_wireload_record_fails(self):
        os.remove(self.path("runs/wireload/zout_ss_temp-40.txt"))
        with self.assertRaisesRegex(DatasheetError, "zout_ss_temp-40.txt"):
            self.build()

    def test_missing_figure_fails(self):
        self.edit("runs/wireload/model_ff.txt", "train_cold_long_us = 6.8\n", "")
        with self.assertRaisesRegex(DatasheetError, "model_ff.txt: no figure train_cold_long_us"):
            self.build()

    def test_garbled_wireload_record_fails(self):
        self.edit("runs/wireload/lane_tt.txt", "eye_height_error_pct = 11.2", "eye_height_error_pct = 11.2 %")
        with self.assertRaisesRegex(DatasheetError, "lane_tt.txt:12: unparsed line"):
            self.build()

    def test_missing_plot_fails_and_writes_nothing(self):
        os.remove(self.path("doc/bathtub_ss_long.png"))
        self.assertEqual(self.main(), 1)
        self.assertFalse(os.path.exists(self.out))

    def test_disagreeing_verdict_fails(self):
        self.edit("runs/wireload/lane_ss.txt", "model_agreement, missed", "model_agreement, met")
        with self.assertRaisesRegex(DatasheetError, "signoff finds row model_agreement met at ss"):
            self.build()

    def test_unmeasured_row_fails(self):
        self.edit("runs/wireload/model_tt.txt", "train_cold_long, met on the schematic",
                  "train_cold_long, not measured")
        with self.assertRaisesRegex(DatasheetError, "measured no value of row train_cold_long at tt"):
            self.build()

    def test_value_missing_at_a_corner_fails(self):
        self.edit("runs/signoff/values.csv", "train_cold_long,ff,6.746,us,schematic\n", "")
        with self.assertRaisesRegex(DatasheetError, "train_cold_long has values at"):
            self.build()

    def test_garbled_values_fail(self):
        self.edit("runs/signoff/values.csv", "eye_height,ss,53.5214,mV", "eye_height,ss,53.5214 mV,mV")
        with self.assertRaisesRegex(DatasheetError, "values.csv:5: value"):
            self.build()

    def test_stale_table_fails(self):
        self.edit("runs/signoff/table.md", "| 40.59 | % | ss | 2.81 | 40.59 | missed", "| 40.59 | % | ss | 2.81 | 40.59 | met")
        with self.assertRaisesRegex(DatasheetError, "model_agreement is met"):
            self.build()

    def test_failed_serialiser_run_fails(self):
        self.edit("runs/wireload/sertiming_ss.txt", "signoff exit status 0", "signoff exit status 1")
        with self.assertRaisesRegex(DatasheetError, "serialiser timing bench failed"):
            self.build()


if __name__ == "__main__":
    unittest.main()
