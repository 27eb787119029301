"""The Makefile's rules: on a fresh clone under make -j, a recipe that runs the venv's Python
must wait for the venv."""

import re
import subprocess

from flop_slack.config import ROOT

PYTHON_RECIPE = re.compile(r"\$\((FLOP|PYTHON)\)|\.venv/bin/python")


def rules(target="sample", makefile=ROOT / "Makefile"):
    """{target: (prerequisites, recipe lines)} from make's database of a dry run."""
    text = subprocess.run(["make", "-pn", "-f", str(makefile), target], cwd=makefile.parent,
                          capture_output=True, text=True, check=False).stdout
    found, current = {}, None
    for line in text.splitlines():
        if line.startswith("\t") and current is not None:
            found[current][1].append(line)
            continue
        match = re.match(r"^([^#\s=:][^=:]*?):(?![=:])\s*(.*)$", line)
        if match and not line.startswith(("make", "# ")):
            current = match.group(1)
            found.setdefault(current, [match.group(2).strip(), []])
        elif not line.strip():
            current = None
    return found


def bare(found):
    return sorted(target for target, (prerequisites, recipe) in found.items()
                  if any(PYTHON_RECIPE.search(line) for line in recipe) and not prerequisites
                  and target != ".venv/installed")


def test_every_python_recipe_has_a_prerequisite():
    found = rules()
    assert "build/char/tt_1v80/sky130_fd_sc_hd__inv_1.unseen.json" in found
    assert bare(found) == []


def test_a_bare_python_rule_is_found(tmp_path):
    makefile = tmp_path / "Makefile"
    makefile.write_text("all: a b\na:\n\t.venv/bin/python -c 1\nb: | c\n\t.venv/bin/python -c 2\n"
                        "c:\n\ttrue\n")
    assert bare(rules("all", makefile)) == ["a"]
