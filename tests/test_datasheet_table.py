import pytest

from majra.datasheet_table import cell, rows, statuses, table, values

LIMITS = """
[[spec]]
name = "gain"
about = "Gain"
figure = "convert.gain_lsb"
unit = "LSB"
max = 1.0

[[spec]]
name = "speed"
about = "Speed"
figure = "model.speed"
min = 9.0
corners = ["tt"]

[[spec]]
name = "split"
about = "Current with the supplies apart"
figure = "wake_split.current_ua"
max = 2.0
corners = ["fast"]
at = {vddd = 1.71}
"""


# the sign-off's own table of a run, as it writes it beside values.csv
STATUS_TABLE = """| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
""" + "".join(f"| {about} | | | | | | | {status} |\n" for about, status in
              [("Gain", "met on the schematic"), ("Speed", "missed on the schematic"),
               ("Current with the supplies apart", "met on the schematic")])


def write(tmp_path, records, status_table=STATUS_TABLE):
    (tmp_path / "limits.toml").write_text(LIMITS)
    (tmp_path / "majra.toml").write_text(f'include = "{tmp_path / "limits.toml"}"\n')
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\n" + "".join(f"{line}\n" for line in records))
    (tmp_path / "table.md").write_text(status_table)


@pytest.mark.parametrize("order", [(0.2, 0.7), (0.7, 0.2)])
def test_the_worst_sample_is_kept_in_either_order(tmp_path, order):
    write(tmp_path, [f"gain,tt sample {index + 1},{value},LSB,schematic" for index, value in enumerate(order)])
    found = values(tmp_path / "values.csv")
    assert cell({"max": 1.0}, found["gain"], "tt") == "0.7 (worst of 2 samples)"
    assert cell({"min": 0.0}, found["gain"], "tt") == "0.2 (worst of 2 samples)"


def test_rows_corners_and_sources(tmp_path):
    write(tmp_path, ["gain,tt,0.5,LSB,schematic", "gain,slow,0.9,LSB,schematic", "speed,tt,9.5,,schematic"])
    text = table(tmp_path / "majra.toml", tmp_path / "values.csv", "run X")
    assert "run X" in text.splitlines()[0]
    assert "     - 0.9" in text and "     - not run" in text and "     - n/a" in text
    assert "model, figures from transistors" in text and "at least 9" in text


@pytest.mark.parametrize("records", [[], ["gain,tt,abc,LSB,schematic"]])
def test_an_empty_or_garbled_record_fails(tmp_path, records):
    write(tmp_path, records)
    with pytest.raises(ValueError):
        values(tmp_path / "values.csv")


def test_agreement_names_both_sources(tmp_path):
    (tmp_path / "majra.toml").write_text('[[spec]]\nname = "agreement"\nfigure = "convert.agreement_lsb"\nmax = 1.0\n\n'
                                         '[[spec]]\nname = "linearity"\nfigure = "convert.inl_lsb"\nmax = 1.5\n')
    (tmp_path / "values.csv").write_text("row,where,value,unit,netlist\nagreement,tt,0,LSB,layout\nlinearity,tt,0.7,LSB,layout\n")
    (tmp_path / "table.md").write_text("| Row | Status |\n|---|---|\n| agreement | met |\n| linearity | met |\n")
    lines = table(tmp_path / "majra.toml", tmp_path / "values.csv", "run X").splitlines()
    agreement, linearity = lines.index("   * - agreement"), lines.index("   * - linearity")
    assert lines[agreement + 7] == "     - model against transistors, array extracted"
    assert lines[linearity + 7] == "     - transistors, array extracted"


@pytest.mark.parametrize("order", [(0.4, 0.6), (0.6, 0.4)])
def test_a_row_with_conditions_reads_its_runs_at_the_corner(tmp_path, order):
    write(tmp_path, ["split,fast,9.0,uA,schematic"] + [f"split,fast vddd={volts},{value},uA,schematic"
                                                          for volts, value in zip((1.71, 1.8), order)])
    found = values(tmp_path / "values.csv")
    row = {"max": 2.0, "corners": ["fast"], "at": {"vddd": [1.71, 1.8]}}
    assert cell(row, found["split"], "fast") == "0.6"
    assert cell(row, {}, "fast") == "not run"
    text = table(tmp_path / "majra.toml", tmp_path / "values.csv", "run X")
    assert "     - 0.6" in text and "transistors, array extracted" in text


def test_each_row_carries_the_sign_offs_status(tmp_path):
    write(tmp_path, ["gain,tt,0.5,LSB,schematic", "speed,tt,8.5,,schematic"])
    lines = table(tmp_path / "majra.toml", tmp_path / "values.csv", "run X").splitlines()
    assert lines[lines.index("   * - gain") + 8] == "     - met on the schematic"
    assert lines[lines.index("   * - speed") + 8] == "     - missed on the schematic"


@pytest.mark.parametrize("status_table", [
    "| Row | Limit |\n|---|---|\n| Gain | 1 |\n| Speed | 9 |\n| Current with the supplies apart | 2 |\n",
    STATUS_TABLE.replace("| Speed |", "| Pace |"),
    "\n".join(STATUS_TABLE.splitlines()[:-1]) + "\n",
    ""])
def test_a_status_table_that_does_not_match_the_rows_fails(tmp_path, status_table):
    write(tmp_path, ["gain,tt,0.5,LSB,schematic"], status_table)
    with pytest.raises(ValueError):
        statuses(tmp_path / "table.md", rows(tmp_path / "majra.toml"))
