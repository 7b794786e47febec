import io
import re
from pathlib import Path

import docutils.core
import pytest
from markdown_it import MarkdownIt

from asnear import corners, study, study_tables

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).parent / "cases" / "docs"
DOCUMENTS = sorted((ROOT / "doc").glob("*.rst"))
PIPE_ROW = re.compile(r" {0,3}\|")


def rst_messages(text, source):
    """docutils' messages of WARNING level and above for one document; INFO is let through."""
    stream = io.StringIO()
    docutils.core.publish_doctree(text, source_path=str(source), settings_overrides={
        "report_level": 2, "halt_level": 5, "warning_stream": stream, "input_encoding": "utf-8"})
    return [line for line in stream.getvalue().splitlines() if re.search(r"\((WARNING|ERROR|SEVERE)/\d\)", line)]


def cell_count(line):
    """Cells of a pipe-table row as GitHub Markdown splits it: on every pipe that is not escaped."""
    text = line.strip()
    text = text[1:] if text.startswith("|") else text
    text = text[:-1] if text.endswith("|") and not text.endswith("\\|") else text
    return len(re.split(r"(?<!\\)\|", text))


def markdown_problems(text):
    lines = text.splitlines()
    tokens = MarkdownIt("commonmark").enable("table").parse(text)
    problems, covered, tables = [], set(), 0
    for index, token in enumerate(tokens):
        if token.type in ("fence", "code_block", "html_block") and token.map:
            covered.update(range(*token.map))
        if token.type != "table_open":
            continue
        tables += 1
        covered.update(range(*token.map))
        closing = next(position for position, entry in enumerate(tokens[index:]) if entry.type == "table_close")
        rows = [entry.map[0] for entry in tokens[index:index + closing] if entry.type == "tr_open"]
        header = cell_count(lines[rows[0]])
        for number in rows[1:]:
            found = cell_count(lines[number])
            if found != header:
                problems.append(f"line {number + 1}: {found} cells under a header of {header}")
    for number, line in enumerate(lines):
        if number not in covered and PIPE_ROW.match(line):
            problems.append(f"line {number + 1}: a pipe row outside any table")
    return tables, problems


# the checks themselves
@pytest.mark.parametrize("name, words", [
    ("malformed_table.rst", "Malformed table"),
    ("short_underline.rst", "Title underline too short"),
])
def test_rst_check_finds_a_broken_document(name, words):
    path = CASES / name
    found = rst_messages(path.read_text(), path)
    assert found and words in " ".join(found)


def test_rst_check_lets_info_through():
    path = CASES / "info_only.rst"
    assert rst_messages(path.read_text(), path) == []


def test_rst_check_fails_on_a_missing_include(tmp_path):
    path = tmp_path / "page.rst"
    path.write_text("Page\n====\n\n.. include:: gone.rst\n")
    assert rst_messages(path.read_text(), path)


@pytest.mark.parametrize("name, words", [
    ("short_row.md", "line 6: 1 cells under a header of 2"),
    ("long_row.md", "line 5: 3 cells under a header of 2"),
    ("stray_pipe.md", "line 3: a pipe row outside any table"),
])
def test_markdown_check_finds_a_broken_table(name, words):
    _, problems = markdown_problems((CASES / name).read_text())
    assert words in problems


def test_markdown_check_passes_escaped_pipes_and_code_blocks():
    assert markdown_problems((CASES / "good.md").read_text()) == (1, [])


# the project's documents
def test_every_document_was_found():
    assert {path.name for path in DOCUMENTS} >= {"method.rst", "results.rst", "study.rst", "study_tables.rst"}


@pytest.mark.parametrize("path", DOCUMENTS, ids=[path.name for path in DOCUMENTS])
def test_document_renders(path):
    assert rst_messages(path.read_text(), path) == []


def test_readme_tables_render():
    tables, problems = markdown_problems((ROOT / "README.md").read_text())
    assert tables >= 3 and problems == []


# the generated study tables
def generated_records():
    from test_study import keyed, record
    found = [record(vdd, temp) for vdd in corners.STUDY["sky130"]["supplies"] for temp in (25, 125) if vdd > 0.7]
    found += [record(0.70, 25, status=study.NOT_SUMMARISED, unsettled=1), record(0.60, 25, status=study.NOT_FUNCTIONAL),
              record(0.60, 125, status=study.NOT_SUMMARISED, failed=2)]
    found[-2]["logic"]["levels"] = [{"vector": {"A": 0, "B": 1}, "outputs": {"X": {"expected": 1, "volts": 0.12}}}]
    return keyed(*found)


def test_generated_study_tables_render(tmp_path):
    records = generated_records()
    tables = study_tables.write(records, "make all-study", tmp_path / "study_tables.rst")
    arcs = study_tables.write_arcs(records, "make all-study", tmp_path / "study-arcs.rst")
    for path in (tables, arcs):
        text = path.read_text()
        assert "not summarised" in text or "99.865%" in text
        assert rst_messages(text, path) == []
