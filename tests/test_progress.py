import re
import sys

import pytest

from majra import spice
from majra.progress import RecordWatch, follow, line, record_line

# signoff's reading of a command's output: a figure, and a line that voids the run
FIGURE = re.compile(r"\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)")
FAILURE = re.compile(r"^\s*((Error|ERROR|Fatal|FATAL)\b|error:)|aborted|Timestep too small|no such command", re.M)


def test_a_conversion_reads_as_progress_and_neither_as_a_figure_nor_a_failure():
    text = line("conversion", record_line("4750.753 65 111101010101\n", 2, 12))
    assert text == "conversion: 2 of 12 recorded at 4.75 us, code 65, decisions 111101010101"
    assert not FIGURE.match(text) and not FAILURE.search(text)


@pytest.mark.parametrize("topic, text", [("weights = 3", "done"), ("blocks", "done\noffset = 3"), ("search", "error in sweep"),
                                         ("Conversion", "done"), ("blocks", "")])
def test_lines_that_signoff_would_misread_are_refused(topic, text):
    with pytest.raises(ValueError):
        line(topic, text)


@pytest.mark.parametrize("text", ["4750.753 65 11110101010", "4750.753 x 111101010101", "4750.753 65", "x 65 111101010101"])
def test_a_garbled_record_line_is_refused(text):
    with pytest.raises(ValueError):
        record_line(text, 1, 12)


def test_record_watch_says_each_complete_conversion_once(tmp_path, capsys):
    record = tmp_path / "record.txt"
    watch = RecordWatch(record, 12)
    watch(1.0)
    record.write_text("2750.817 513 100010100100\n4750.7")
    watch(80.0)
    record.write_text("2750.817 513 100010100100\n4750.753 65 111101010101\n")
    watch(160.0)
    watch(170.0)
    lines = capsys.readouterr().out.splitlines()
    assert lines == ["conversion: 1 of 12 recorded at 2.75 us, code 513, decisions 100010100100, 80 CPU s into the deck",
                     "conversion: 2 of 12 recorded at 4.75 us, code 65, decisions 111101010101, 160 CPU s into the deck"]


def test_follow_shows_the_log_while_the_command_runs_then_its_output(tmp_path, capsys):
    log = tmp_path / "command.log"
    script = ("import pathlib, time, sys\n"
              f"log = pathlib.Path({str(log)!r})\n"
              "log.write_text('blocks: first\\n')\n"
              "time.sleep(3)\n"
              "log.write_text('blocks: first\\nsearch: second\\n')\n"
              "print('summary')\n"
              "sys.exit(3)\n")
    assert follow(log, [sys.executable, "-c", script]) == 3
    assert capsys.readouterr().out.splitlines() == ["blocks: first", "search: second", "summary"]


def test_a_finished_process_has_no_cpu_seconds():
    assert spice.process_seconds(2 ** 22 + 12345) != spice.process_seconds(2 ** 22 + 12345)
