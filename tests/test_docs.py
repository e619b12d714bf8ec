# Pages against the repository

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PAGES = sorted(ROOT.glob("doc/*.md")) + sorted(ROOT.glob("doc/*.rst")) + [ROOT / "README.md"]
TARGET = re.compile(r"(?m)^([A-Za-z][\w.-]*)\s*:(?!=)")


def paragraphs(text):
    """Paragraphs of a page, each joined into one line, without tables, headings and code."""
    found = []
    for block in re.split(r"\n\s*\n", text):
        block = " ".join(line.strip() for line in block.split("\n")).strip()
        if len(block) < 80 or block.startswith(("|", "#", "```", "..", "*", "-")):
            continue
        found.append(block)
    return found


def repeated(text):
    seen, twice = set(), []
    for block in paragraphs(text):
        if block in seen and block not in twice:
            twice.append(block)
        seen.add(block)
    return twice


def unbuilt_claims(text):
    """Make targets and paths that a 'Not built yet' clause names."""
    names = []
    for clause in re.findall(r"Not built yet[:(]((?:[^.]|\.(?=\S))*)", text):
        names += re.findall(r"``([^`]+)``", clause)
    return names


def built(name, targets):
    if name.startswith("make "):
        return name.split()[1] in targets
    return "/" in name and (ROOT / name).exists()


def test_repeated_paragraph_is_found():
    block = "A paragraph that is long enough to count, because it says something about the latch and its layout."
    assert repeated(f"{block}\n\nOther text that is also long enough to be read as a paragraph of the page, once.\n\n{block}\n") == [block]
    assert repeated(f"{block}\n\n| a table row | that is long enough to be a paragraph but is a table row of the page |\n") == []


@pytest.mark.parametrize("page", PAGES, ids=[page.name for page in PAGES])
def test_no_paragraph_stands_twice(page):
    print(f"reading {page.relative_to(ROOT)}")
    assert repeated(page.read_text()) == []


def test_unbuilt_claims_are_read():
    text = "Not built yet: the band test, ``make pdngrid`` and ``weft/band.py``. Built: ``make template``."
    assert unbuilt_claims(text) == ["make pdngrid", "weft/band.py"]
    assert built("make pdngrid", {"pdngrid"}) and not built("make upset", {"pdngrid"})
    assert built("weft/band.py", set()) and not built("weft/upset/model.py", set())


def test_review_names_nothing_built_as_unbuilt():
    targets = set(TARGET.findall((ROOT / "Makefile").read_text()))
    text = (ROOT / "doc/design_review.rst").read_text()
    claims = unbuilt_claims(text)
    print(f"design review names {len(claims)} unbuilt items")
    assert [name for name in claims if built(name, targets)] == []
