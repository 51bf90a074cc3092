import shutil

import pytest

from dartherm import results

CASES = results.ROOT / "tests" / "cases" / "results"


def rows_of(lines):
    return {cells[0]: cells[1:] for cells in ([cell.strip() for cell in line.strip("|").split("|")]
                                              for line in lines[2:])}


def copy_cases(tmp_path):
    folder = tmp_path / "results"
    shutil.copytree(CASES, folder)
    return folder


# KNOWN ANSWERS
def test_table_gives_range_worst_and_status():
    rows = rows_of(results.table("dartherm", CASES))
    assert rows["supply_current"][:4] == ["50 uA or less", "46.7 uA", "tt", "met"]
    assert rows["model_agreement"][:4] == ["-2 to 2 LSB", "-2 to 1.5 LSB", "slow temp=125.0", "met"]
    assert rows["dac_missing_codes"][:2] == ["0.5 LSB or more", "0.9997 LSB"]
    assert rows["ratio_error"][0] == "-1 to 1 %, 3 sigma of 30"
    assert rows["ratio_error"][1] == "-0.369 to 0.429 %"
    assert rows["model_agreement"][4] == "model against the channel"
    assert rows["bias_startup"][1:4] == ["no figure", "", "not run"]


def test_worst_is_found_in_either_order(tmp_path):
    folder = copy_cases(tmp_path)
    path = folder / "dartherm.csv"
    lines = path.read_text().splitlines()
    path.write_text("\n".join([lines[0]] + lines[:0:-1]) + "\n")
    forward = rows_of(results.table("dartherm", CASES))
    backward = rows_of(results.table("dartherm", folder))
    assert forward["model_agreement"] == backward["model_agreement"]
    assert backward["model_agreement"][2] == "slow temp=125.0"


def test_figure_beyond_a_limit_is_missed(tmp_path):
    folder = copy_cases(tmp_path)
    path = folder / "dartherm.csv"
    path.write_text(path.read_text().replace("supply_current,tt,46.7", "supply_current,tt,50.2"))
    assert rows_of(results.table("dartherm", folder))["supply_current"][3] == "missed"


def test_low_bound_picks_the_smallest():
    limit = results.Limit(0.5, None, "LSB", False, "", 0)
    summary = results.summarize("step", [("tt", 0.9, "LSB", "c"), ("slow", 0.6, "LSB", "c"), ("fast", 1.2, "LSB", "c")],
                                limit)
    assert (summary.worst, summary.where, summary.met) == (0.6, "slow", True)


# BROKEN INPUTS
@pytest.mark.parametrize("text", [
    "row,where,value\nsupply_current,tt,46.7\n",
    "row,where,value,unit,netlist\nsupply_current,tt,fast,uA,configured\n",
    "row,where,value,unit,netlist\nsupply_current,tt,nan,uA,configured\n",
    "row,where,value,unit,netlist\nsupply_current,tt,46.7,uA\n",
    "row,where,value,unit,netlist\n",
    "",
])
def test_garbled_values_fail(tmp_path, text):
    path = tmp_path / "dartherm.csv"
    path.write_text(text)
    with pytest.raises(results.ResultsError):
        results.read_values(path)


def test_missing_values_fail(tmp_path):
    with pytest.raises(results.ResultsError):
        results.read_values(tmp_path / "dartherm.csv")


def test_row_without_limit_fails(tmp_path):
    folder = copy_cases(tmp_path)
    with (folder / "dartherm.csv").open("a") as handle:
        handle.write("made_up_row,tt,1.0,LSB,configured\n")
    with pytest.raises(results.ResultsError):
        results.table("dartherm", folder)


# DOCUMENTS
def test_marked_table_is_written(tmp_path):
    document = tmp_path / "notes.md"
    document.write_text("Before\n<!-- results: dartherm -->\nold line\n<!-- end results -->\nAfter\n")
    text = results.rewrite(document, CASES)
    assert "old line" not in text
    assert "from a run of the test cases" in text
    assert "| supply_current | 50 uA or less | 46.7 uA |" in text
    assert text.startswith("Before\n") and text.endswith("<!-- end results -->\nAfter\n")


def test_rst_table_is_a_list_table(tmp_path):
    document = tmp_path / "notes.rst"
    document.write_text(".. results: dartherm\n.. end results\n")
    text = results.rewrite(document, CASES)
    assert ".. list-table::" in text and "   * - supply_current" in text and "     - 46.7 uA" in text


def test_marker_without_end_fails(tmp_path):
    document = tmp_path / "notes.md"
    document.write_text("<!-- results: dartherm -->\nno end\n")
    with pytest.raises(results.ResultsError):
        results.rewrite(document, CASES)


def test_documents_quote_the_recorded_run():
    assert results.main(["check"]) == 0
