import numpy as np
import pytest

from measure import loop_trace


def line(word, state=5, samples="0000ffff", errors=0):
    values = [word, 1, 1, state, 1, 2, 3, 4, 5000, -7, 12, 1, 0, 2, 1, 1, 3, 8, 255]
    return " ".join(["loop_trace"] + [str(value) for value in values] + [samples, "1", str(errors)])


def test_rows_are_read_in_order_with_hex_samples():
    rows = loop_trace.rows_of("noise\n" + line(0) + "\n" + line(1, samples="8000000a", errors=3) + "\n")
    assert len(rows) == 2
    assert rows[1][loop_trace.COLUMNS.index("samples")] == 0x8000000A
    assert rows[1][loop_trace.COLUMNS.index("integral")] == -7
    assert rows[1][loop_trace.COLUMNS.index("prbs_errors")] == 3


def test_a_line_after_a_carriage_return_is_read():
    rows = loop_trace.rows_of(line(0) + "\n Reference value :  7.6e-09\r" + line(1) + "\n")
    assert [row[0] for row in rows] == [0, 1]


@pytest.mark.parametrize("text", ["", "no trace here\n", line(0) + "\n" + line(2) + "\n",
                                  line(0).replace(" 255 ", " x ") + "\n", line(0) + " 9\n"])
def test_missing_skipped_or_garbled_traces_fail(text):
    with pytest.raises(ValueError):
        loop_trace.rows_of(text)


def clock(periods, vdd=0.7, period=1e-9):
    time = np.arange(0, periods * period, 1e-12)
    return time, np.where((time % period) < period / 2, vdd, 0.0)


def test_each_row_takes_the_rise_before_its_fall():
    time, wave = clock(4)
    falls = loop_trace.crossings(time, wave, 0.35, rising=False)
    rows = [[word] for word in range(falls.size)]
    result = loop_trace.timed(rows, time, wave, 0.7)
    # the wave starts high, so the first fall has no rise before it and is dropped
    assert [row[0] for _, row in result] == [1, 2, 3]
    assert [round(edge * 1e12) for edge, _ in result] == [1000, 2000, 3000]


def test_a_surplus_first_row_is_dropped_and_any_other_count_fails():
    time, wave = clock(4)
    falls = loop_trace.crossings(time, wave, 0.35, rising=False)
    rows = [[word] for word in range(falls.size + 1)]
    assert [row[0] for _, row in loop_trace.timed(rows, time, wave, 0.7)] == [2, 3, 4]
    with pytest.raises(ValueError):
        loop_trace.timed(rows + [[9]], time, wave, 0.7)
    with pytest.raises(ValueError):
        loop_trace.timed(rows[:2], time, wave, 0.7)


def test_written_file_has_a_header_and_one_line_a_word(tmp_path):
    rows = loop_trace.rows_of("\n".join(line(word) for word in range(3)))
    loop_trace.write(tmp_path / "t.txt", [(1e-9 * (k + 1), row) for k, row in enumerate(rows)])
    lines = (tmp_path / "t.txt").read_text().splitlines()
    assert lines[0].split()[:3] == ["time_ps", "word", "rst_n"]
    assert lines[2].split()[0] == "2000.0" and lines[2].split()[-3] == "0000ffff"
