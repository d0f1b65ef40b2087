# Datasheet table and run folders

import pytest

from coarsemash.datasheet import limit_text, read_values, results_table, run_folder


def make_run(root, rows):
    (root / "spec" / "sndr" / "ss_cold_mode_1_sample_2").mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [",".join(r) for r in rows]
    (root / "spec" / "values.csv").write_text("\n".join(lines) + "\n")


def test_run_folder_from_a_place(tmp_path):
    print("run folder of 'ss_cold mode=1 sample 2'")
    make_run(tmp_path, [])
    assert run_folder(tmp_path, "sndr", "ss_cold mode=1 sample 2").name == "ss_cold_mode_1_sample_2"
    with pytest.raises(FileNotFoundError):
        run_folder(tmp_path, "sndr", "tt mode=1")


def test_limit_text():
    assert limit_text({"min": 52, "unit": "dB"}) == "at least 52 dB"
    assert limit_text({"min": 1, "max": 6}) == "at least 1 and at most 6"
    assert limit_text({"min": 30, "unit": "dB", "stretch": True}) == "at least 30 dB (stretch)"


def test_results_table_marks_met_and_missed(tmp_path):
    print("one met row and one missed row from a small values table")
    make_run(tmp_path, [("a", "tt mode=0", "53.0", "dB", "schematic"),
                        ("a", "ss_cold mode=0", "52.5", "dB", "schematic"),
                        ("b", "tt", "7", "", "schematic")])
    config = tmp_path / "c.toml"
    config.write_text('[[spec]]\nname = "a"\nfigure = "model.sndr_db"\nmin = 52\nunit = "dB"\n'
                      '[[spec]]\nname = "b"\nfigure = "x.y"\nmax = 6\n')
    (tmp_path / "pending").write_text("# key reason\nproject:spec:b  over its limit\n")
    results_table([tmp_path], [config], tmp_path / "r.rst", "test run", tmp_path / "pending")
    text = (tmp_path / "r.rst").read_text()
    assert "52.5 to 53 dB" in text and "model from schematic block simulations" in text
    block_b = text.split("* - b")[1]
    assert "missed, open" in block_b and "- 7" in block_b
    assert "Run: test run." in text


def test_values_table_must_exist(tmp_path):
    with pytest.raises(FileNotFoundError):
        read_values(tmp_path)


def test_power_table_sums_the_blocks(tmp_path):
    print("power table from two static runs and two whole-modulator runs")
    from coarsemash.datasheet import POWER_BLOCKS, power_table
    for mode, total in ((0, 1.66), (1, 1.18)):
        static = tmp_path / "spec" / "power_blocks" / f"tt_mode_{mode}"
        static.mkdir(parents=True)
        values = {key: 0.1 * (index + 1) for index, (key, _) in enumerate(POWER_BLOCKS)}
        values["static_mw"] = sum(values.values())
        (static / "run.log").write_text("".join(f"{k} = {v}\n" for k, v in values.items()))
        sndr = tmp_path / "spec" / "sndr" / f"tt_mode_{mode}"
        sndr.mkdir(parents=True)
        (sndr / "command.log").write_text(f"power_mw = {total}\n")
    power_table(tmp_path, tmp_path / "power.rst", "test run")
    text = (tmp_path / "power.rst").read_text()
    # static sum 2.1 mW, so the switching line reads 1.66 - 2.1
    assert "- -0.440" in text and "- 1.660" in text and "- 0.600" in text
    (tmp_path / "spec" / "sndr" / "tt_mode_1" / "command.log").write_text("nothing\n")
    power_table(tmp_path, tmp_path / "power.rst", "test run")
    text = (tmp_path / "power.rst").read_text()
    assert text.count("not measured") == 2 and "- 1.660" in text
    (tmp_path / "spec" / "power_blocks" / "tt_mode_1" / "run.log").write_text("nothing\n")
    with pytest.raises(ValueError):
        power_table(tmp_path, tmp_path / "power.rst", "test run")
