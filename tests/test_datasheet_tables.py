# ============================================================================
# test_datasheet_tables.py   Known tables from a small values file
# ============================================================================

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"
sys.path.insert(0, str(ROOT / "tools"))

import datasheet_tables  # noqa: E402

VALUES = CASES / "datasheet_values.csv"
REPORT = CASES / "datasheet_report.json"
BLOCK_REPORT = CASES / "datasheet_report_blocks.json"
PENDING = CASES / "datasheet_pending"


def generate(tmp_path, values=VALUES, report=(REPORT, BLOCK_REPORT), revision="a74a465"):
    datasheet = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet_template.md", datasheet)
    arguments = [str(v) for v in (values if isinstance(values, list) else [values])]
    arguments += ["--revision", revision, "--pending", str(PENDING), "--datasheet", str(datasheet)]
    for path in ([] if report is None else [report] if isinstance(report, Path) else report):
        arguments += ["--report", str(path)]
    return datasheet_tables.main(arguments), datasheet


def rows(datasheet, block):
    text = datasheet.read_text()
    inside = text.split(f"<!-- datasheet_tables {block} begin -->")[1].split(
        f"<!-- datasheet_tables {block} end -->")[0]
    found = {}
    for line in inside.splitlines():
        if line.startswith("| ") and not line.startswith("| Parameter"):
            cells = [cell.strip() for cell in line.strip("|").split("|")]
            found.setdefault(cells[0], []).append(cells)
    return found


# ----------------------------------------------------------------------------
# Known table
# ----------------------------------------------------------------------------

def test_known_electrical_rows(tmp_path):
    status, datasheet = generate(tmp_path)
    assert status == 0
    table = rows(datasheet, "electrical")

    noise = table["Output noise density at 100 kHz"][0]
    assert noise[1:8] == ["all corners", "28.0", "30.0", "40.0", "nV/rtHz", "at most 45", "extracted blocks"]

    margin = table["Phase margin, 10 pF with 50 kOhm"][0]
    assert margin[1:5] == ["tt and ff_hot", "82.0", "84.0", "84.0"]

    # mean less and plus 3 sigma: worst low of -6.6 at ss_cold, tt mean of 0.05
    error = table["Output error before trim, mean and 3 sigma"][0]
    assert error[2:7] == ["-6.60", "0.050", "5.80", "mV", "-15 to 15"]

    assert table["Power-down current"][0][2:5] == ["", "", "0.234"]
    assert table["Supply current, load included"][0][2:5] == ["", "419", ""]
    assert table["Sequencer setup slack"][0][2:5] == ["8.40", "", ""]
    assert table["Sequencer routing violations"][0][4] == "0"
    assert table["OTA area"][0][3] == "20605"
    assert table["OTA input noise at 100 kHz, OTA alone"][0][7] == "extracted layout"


def test_drawn_block_rows_and_areas(tmp_path):
    status, datasheet = generate(tmp_path)
    assert status == 0
    table = rows(datasheet, "electrical")
    reference = table["Reference current, reference alone"][0]
    assert reference[1:8] == ["all corners, after a 100 us ramp", "6.84", "9.68", "14.2", "uA", "6 to 18",
                              "extracted layout"]
    ratio = table["Divider ratio error, mean and 3 sigma, divider alone"][0]
    assert ratio[1:7] == ["tt and ss_cold, 30 seeds", "-0.177", "0.005", "0.186", "%", "-0.6 to 0.6"]
    assert table["Switches' current in power-down, switches alone"][0][1:5] == ["ff_hot", "", "", "0.010"]
    assert table["Monitor rising trip, mean and 3 sigma, monitor alone"][0][2:5] == ["1.40", "1.45", "1.49"]
    assert [table[name][0][3] for name in ("Reference area", "Divider area", "Trim area", "Switches area",
                                           "Monitor area")] == ["7158", "2281", "13517", "11681", "9259"]
    assert "block areas from the reports" in datasheet.read_text()


def test_source_names_the_extracted_blocks():
    line = datasheet_tables.Line("Noise", "output_noise", "")
    every = set(datasheet_tables.ANALOG)
    assert datasheet_tables.source_text(line, {"schematic"}, every) == "extracted blocks"
    assert datasheet_tables.source_text(line, {"schematic"}, {"cicro_ota", "cicro_uvlo"}) == "extracted ota, uvlo"
    assert datasheet_tables.source_text(line, {"schematic"}, set()) == "schematic"
    assert datasheet_tables.source_text(line, {"layout"}, set()) == "extracted layout"


def test_open_and_model_rows(tmp_path):
    status, datasheet = generate(tmp_path)
    assert status == 0
    table = rows(datasheet, "electrical")
    assert "Integrated output noise, 10 Hz to 100 kHz (stretch, open)" in table
    assert "Output from final when READY falls in a supply dip (open)" in table
    assert "Supply rejection at 100 kHz (stretch)" in table
    model = table["Model output noise against the transistors"][0]
    assert model[3] == datasheet_tables.MODEL_PENDING and model[7] == "model"


def test_mismatch_and_corner_tables(tmp_path):
    status, datasheet = generate(tmp_path)
    assert status == 0
    mismatch = rows(datasheet, "mismatch")
    tt, ss_cold = mismatch["Output error before trim, mean and 3 sigma"]
    assert tt[1:7] == ["tt", "0.050", "1.92", "-5.70", "5.80", "mV"]
    assert ss_cold[1:4] == ["ss_cold", "-0.400", "2.07"]
    startup = mismatch["Reference current after a 100 us ramp, 30 seeds"][0]
    assert startup[1:7] == ["ss_cold", "6.77", "0.672", "6.29", "7.24", "uA"]
    corners = rows(datasheet, "corners")
    assert corners["Output noise density at 100 kHz"][0][1:6] == ["30.0", "28.0", "40.0", "35.0", "nV/rtHz"]
    assert "Wake-up time to within 1 mV" not in corners
    assert "Values of `signoff run` on revision a74a465" in datasheet.read_text()


def test_trim_rows(tmp_path):
    status, datasheet = generate(tmp_path)
    assert status == 0
    table = rows(datasheet, "electrical")
    trimmed = table["Output error after trim, mean and 3 sigma"][0]
    assert trimmed[1:8] == ["all corners, 30 seeds, code searched", "-0.300", "-0.010", "0.290",
                            "mV", "-1 to 1", "extracted blocks"]
    ends = table["Output noise density at 100 kHz, trim at its ends"][0]
    assert ends[1:5] == ["all corners, codes -64 and +63", "28.4", "", "37.7"]
    assert table["Power-down current, trim at its ends"][0][2:5] == ["0.203", "", "0.204"]
    assert table["Supply current, trim at its ends"][0][1:5] == ["tt, READY high, codes -64 and +63", "416",
                                                                  "", "421"]
    largest = table["Largest step between adjacent trim codes"][0]
    assert largest[1:7] == ["tt, 30 seeds", "", "", "0.385", "mV", "at most 0.5"]
    least = table["Least step between adjacent trim codes"][0]
    assert least[1:7] == ["tt, 30 seeds", "0.225", "", "", "mV", "at least 0"]
    mismatch = rows(datasheet, "mismatch")
    steps = mismatch["Largest step between adjacent trim codes"][0]
    assert steps[1:7] == ["tt", "0.381", "0.004", "0.377", "0.385", "mV"]


def test_worst_does_not_depend_on_order(tmp_path):
    lines = VALUES.read_text().splitlines()
    reversed_values = tmp_path / "reversed.csv"
    reversed_values.write_text("\n".join([lines[0], *reversed(lines[1:])]) + "\n")
    (tmp_path / "a").mkdir()
    (tmp_path / "b").mkdir()
    status_a, first = generate(tmp_path / "a")
    status_b, second = generate(tmp_path / "b", values=reversed_values)
    assert status_a == status_b == 0
    for block in ("electrical", "mismatch"):
        one, other = rows(first, block), rows(second, block)
        for name, cells in one.items():
            assert sorted(map(tuple, cells)) == sorted(map(tuple, other[name])), name


# ----------------------------------------------------------------------------
# Missing and garbled inputs
# ----------------------------------------------------------------------------

def test_missing_values_file_fails(tmp_path):
    status, datasheet = generate(tmp_path, values=tmp_path / "none.csv")
    assert status == 1
    assert "Generated" not in datasheet.read_text()


@pytest.mark.parametrize("damage", [
    lambda text: text.replace("row,where,value,unit,netlist", "row,where,value,unit"),
    lambda text: text.replace("output_noise,tt,30.0,", "output_noise,tt,thirty,"),
    lambda text: text.replace("output_noise,tt,30.0,", "output_noise,tt,nan,"),
    lambda text: text.replace("wake_time,tt,0.84,us,schematic", "wake_time,tt,0.84,us"),
    lambda text: text.replace("wake_time,tt,", "wake_time,typical,"),
    lambda text: text.replace("supply_current,tt,419.1,uA,schematic", "supply_current,tt,419.1,uA,drawing"),
    lambda text: text + "unknown_row,tt,1.0,V,schematic\n",
    lambda text: text.replace('output_error,"ss_cold, 3sigma of 30 samples",5.8,mV,schematic\n', ""),
    lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("wake_time")) + "\n",
    lambda text: "",
])
def test_garbled_values_fail(tmp_path, damage):
    garbled = tmp_path / "garbled.csv"
    garbled.write_text(damage(VALUES.read_text()))
    status, datasheet = generate(tmp_path, values=garbled)
    assert status == 1
    assert "Generated" not in datasheet.read_text()


def test_missing_report_figure_fails(tmp_path):
    report = tmp_path / "report.json"
    report.write_text('{"figures": {}}')
    assert generate(tmp_path, report=report)[0] == 1
    assert generate(tmp_path, report=None)[0] == 1
    assert generate(tmp_path, report=REPORT)[0] == 1


def test_figure_in_two_reports_fails(tmp_path):
    assert generate(tmp_path, report=[REPORT, BLOCK_REPORT, BLOCK_REPORT])[0] == 1


def test_bad_revision_and_markers_fail(tmp_path):
    assert generate(tmp_path, revision="latest")[0] == 1
    status, datasheet = generate(tmp_path)
    assert status == 0
    datasheet.write_text(datasheet.read_text().replace("<!-- datasheet_tables corners end -->", ""))
    assert datasheet_tables.main([str(VALUES), "--revision", "a74a465", "--report", str(REPORT),
                                  "--report", str(BLOCK_REPORT), "--pending", str(PENDING),
                                  "--datasheet", str(datasheet)]) == 1


def test_readme_gets_the_summary_table(tmp_path):
    readme = tmp_path / "README.md"
    readme.write_text("# Title\n\n<!-- datasheet_tables electrical begin -->\n"
                      "<!-- datasheet_tables electrical end -->\n\nTail\n")
    datasheet = tmp_path / "datasheet.md"
    shutil.copy(CASES / "datasheet_template.md", datasheet)
    common = [str(VALUES), "--revision", "a74a465", "--report", str(REPORT), "--report", str(BLOCK_REPORT),
              "--pending", str(PENDING), "--datasheet", str(datasheet)]
    assert datasheet_tables.main(common + ["--readme", str(readme)]) == 0
    assert rows(readme, "electrical") == rows(datasheet, "electrical")
    assert readme.read_text().endswith("Tail\n")

    readme.write_text("# Title without markers\n")
    assert datasheet_tables.main(common + ["--readme", str(readme)]) == 1
    assert datasheet_tables.main(common + ["--readme", str(tmp_path / "absent.md")]) == 1
