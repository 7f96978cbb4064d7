# ---------------------------------------------------------------------------
# test_docs.py   every document renders without a warning
# ---------------------------------------------------------------------------

import io
import re
from pathlib import Path

import docutils.core
import docutils.nodes
import pytest

DOC       = Path(__file__).resolve().parent.parent / "doc"
DOCUMENTS = sorted(DOC.glob("*.rst"))

# a report line of the warning stream, e.g. "doc/a.rst:12: (ERROR/3) text"
REPORT = re.compile(r"^(?P<source>.*?):(?P<line>\d*):? \((?P<name>[A-Z]+)/(?P<level>\d)\) (?P<message>.*)$",
                    re.MULTILINE)


class DocError(Exception):
    pass


# ------------------------------------------------------------------ check --

def render_problems(text, source):
    """Render one reStructuredText source and list every message of level 2 or more."""
    stream   = io.StringIO()
    settings = {"halt_level":     5,
                "report_level":   2,
                "warning_stream": stream}
    doctree  = docutils.core.publish_doctree(text, source_path=str(source),
                                             settings_overrides=settings)

    problems = []
    seen     = set()

    # messages written to the warning stream
    for match in REPORT.finditer(stream.getvalue()):
        if int(match["level"]) < 2:
            continue
        seen.add((match["line"], match["message"]))
        problems.append(f"{source}:{match['line'] or '?'}: {match['name']} {match['message']}")

    # messages left in the tree alone
    for node in doctree.findall(docutils.nodes.system_message):
        if node["level"] < 2:
            continue
        line    = str(node.get("line") or "")
        message = (node.children[0].astext() if node.children else node.astext()).splitlines()[0]
        if (line, message) in seen:
            continue
        seen.add((line, message))
        problems.append(f"{source}:{line or '?'}: {node['type']} {message}")

    # a stream that holds text but no report line is not read as clean
    if not problems and stream.getvalue().strip():
        problems.append(f"{source}: unread message: {stream.getvalue().strip()}")
    return problems


def render_file(path):
    path = Path(path)
    if not path.is_file():
        raise DocError(f"no document at {path}")
    try:
        text = path.read_text(encoding="utf-8")
    except UnicodeDecodeError as error:
        raise DocError(f"{path} is not UTF-8 text: {error}") from error
    return render_problems(text, path.relative_to(DOC.parent) if path.is_relative_to(DOC.parent) else path)


# -------------------------------------------------------------- documents --

def test_doc_folder_holds_the_documents():
    names = {path.name for path in DOCUMENTS}
    assert {"amplifier.rst", "blocks.rst", "budget.rst", "design_review.rst",
            "hand_analysis.rst", "loop_bench.rst", "layout_checks.rst",
            "block_layouts.rst"} <= names


@pytest.mark.parametrize("path", DOCUMENTS, ids=lambda path: path.name)
def test_document_renders_clean(path):
    problems = render_file(path)
    assert not problems, "\n".join(problems)


# ------------------------------------------------------------------ cases --

BROKEN = """\
Title
=====

The supply's gain is about |offset| times 2.15 /V.

+------+------+
| a    | b    |
+------+---
| 1    | 2    |
+------+------+
"""

CLEAN = """\
Title
=====

The supply's gain is about ``|offset|`` times 2.15 /V.

=====  =====
a      b
=====  =====
1      2
=====  =====
"""

# an INFO message (level 1), under the limit
INFO_ONLY = """\
Title
=====

Part
----

Text.

Part
----

Text.
"""

# a WARNING (level 2), the least that fails
WARNING_ONLY = """\
Title
=====

Part two
-----

Text.
"""


def test_broken_document_fails_with_line_and_message():
    problems = render_problems(BROKEN, "broken.rst")
    text     = "\n".join(problems)
    assert 'broken.rst:4: ERROR Undefined substitution referenced: "offset".' in problems
    assert "broken.rst:8: ERROR Malformed table." in problems
    assert len(problems) == 2, text


def test_clean_document_passes():
    assert render_problems(CLEAN, "clean.rst") == []


def test_info_message_passes():
    assert render_problems(INFO_ONLY, "info.rst") == []


def test_warning_fails():
    problems = render_problems(WARNING_ONLY, "warning.rst")
    assert len(problems) == 1
    assert problems[0].startswith("warning.rst:5: WARNING Title underline too short")


def test_missing_document_fails(tmp_path):
    with pytest.raises(DocError, match="no document at .*absent.rst"):
        render_file(tmp_path / "absent.rst")


def test_garbled_document_fails(tmp_path):
    path = tmp_path / "garbled.rst"
    path.write_bytes(b"Title\n=====\n\n\xff\xfe not text\n")
    with pytest.raises(DocError, match="is not UTF-8 text"):
        render_file(path)


def test_broken_file_fails(tmp_path):
    path = tmp_path / "broken.rst"
    path.write_text(BROKEN, encoding="utf-8")
    problems = render_file(path)
    assert any("Undefined substitution" in problem for problem in problems)
    assert all(problem.startswith(str(path)) for problem in problems)
