import pytest

from measure import crossings
from measure.waves import MeasureError

TABLE = """| Row | Limit | Worst | Status |
|---|---|---|---|
| From enable to 90% | at most 5 | 4.02 | met |
| Fall from 0 to -6 dBm | at least 60 | 59.4 | missed |
"""


def test_rows_keep_order_and_misses():
    found = crossings.rows(TABLE)
    assert found[0] == ["Row", "Limit", "Worst", "Status"]
    assert found[2] == ["Fall from 0 to -6 dBm", "at least 60", "59.4", "missed"]
    text = crossings.list_table(found)
    assert text.index("From enable") < text.index("Fall from 0")
    assert "     - missed" in text and text.count("   * - ") == 3


@pytest.mark.parametrize("text", ["", "| Row | Limit |\n| a | b |\n", TABLE.replace("| 59.4 | missed |", "| 59.4 |"),
                                  TABLE.replace("|---|---|---|---|", "| x | y | z | w |")])
def test_garbled_table_raises(text):
    with pytest.raises(MeasureError):
        crossings.rows(text)


def test_missing_table_raises(tmp_path):
    with pytest.raises(MeasureError):
        crossings.main([str(tmp_path / "absent.md"), "0", str(tmp_path / "out.rst")])
