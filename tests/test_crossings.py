from pathlib import Path

import pytest

from tresdac import crossings

CONFIG = Path(__file__).parents[1] / "benches" / "blocks" / "crossings.toml"

TABLE_HEAD = "| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |\n|---|---|---|---|---|---|---|---|\n"


def write_run(folder, corner, figures, status="met on the schematic"):
    spec = folder / "spec"
    spec.mkdir(parents=True)
    lines = ["row,where,value,unit,netlist"] + [f"{name},{corner},{value},,schematic" for name, value in figures.items()]
    (spec / "values.csv").write_text("\n".join(lines) + "\n")
    rows = [f"| {name} | at most 0 | {value} |  | {corner} | {value} | {value} | {status} (stretch) |"
            for name, value in figures.items()]
    (spec / "table.md").write_text(TABLE_HEAD + "\n".join(rows) + "\n")


def decoder_rows():
    return [row["name"] for row in crossings.rows_of(crossings.load(CONFIG), "decoder")]


def test_every_bench_has_rows():
    config = crossings.load(CONFIG)
    for bench in config["bench"]:
        assert crossings.rows_of(config, bench["name"])


def test_collect_reads_every_row(tmp_path):
    write_run(tmp_path, "ss_cold_1v98", dict.fromkeys(decoder_rows(), 0))
    records = crossings.collect(crossings.load(CONFIG), "decoder", "ss_cold_1v98", tmp_path)
    assert [record["row"] for record in records] == decoder_rows()
    assert all(record["status"] == "met on the schematic" for record in records)


def test_a_missing_figure_fails(tmp_path):
    figures = dict.fromkeys(decoder_rows()[1:], 0)
    write_run(tmp_path, "ss_cold_1v98", figures)
    with pytest.raises(SystemExit, match=decoder_rows()[0]):
        crossings.collect(crossings.load(CONFIG), "decoder", "ss_cold_1v98", tmp_path)


def test_a_figure_at_another_corner_does_not_count(tmp_path):
    write_run(tmp_path, "ff_hot_1v62", dict.fromkeys(decoder_rows(), 0))
    with pytest.raises(SystemExit):
        crossings.collect(crossings.load(CONFIG), "decoder", "ss_cold_1v98", tmp_path)


def test_table_fails_without_every_run(tmp_path):
    with pytest.raises(SystemExit):
        crossings.table(crossings.load(CONFIG), tmp_path)
