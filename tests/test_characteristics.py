# Characteristics table tests

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
SCRIPT = ROOT / "doc" / "characteristics.py"
CASES = ROOT / "tests" / "cases" / "characteristics"
GIT_ENV = {**os.environ, "GIT_AUTHOR_NAME": "Test", "GIT_AUTHOR_EMAIL": "test@example.com",
           "GIT_COMMITTER_NAME": "Test", "GIT_COMMITTER_EMAIL": "test@example.com"}


def git(folder, *words):
    return subprocess.run(["git", "-C", str(folder), *words], check=True, capture_output=True, env=GIT_ENV,
                          text=True).stdout.strip()


def commit(folder, message):
    git(folder, "add", "-A")
    git(folder, "commit", "-q", "-m", message)


def make_project(tmp_path, case="good", root_text=None):
    """A committed copy of the case project with the run folder under build/signoff."""
    root = tmp_path / "project"
    shutil.copytree(CASES / "project", root)
    git(root, "init", "-q")
    commit(root, "Case project")
    place_run(root, case, root_text)
    return root


def place_run(root, case, root_text=None):
    run = root / "build" / "signoff"
    shutil.copytree(CASES / case, run)
    for record in run.rglob("*.cmd"):
        record.write_text(record.read_text().replace("@ROOT@", root_text or str(root)))
    return run


def generate(root, *words):
    result = subprocess.run([sys.executable, str(SCRIPT), "--root", str(root), *words], capture_output=True, text=True)
    print(result.stdout + result.stderr)
    return result


def expected(name, root):
    return (CASES / "expected" / name).read_text().replace("@COMMIT@", git(root, "rev-parse", "--short", "HEAD"))


def untouched(root):
    assert not (root / "doc" / "characteristics.rst").exists()
    assert (root / "README.md").read_text() == (CASES / "project" / "README.md").read_text()
    assert not [path for path in root.rglob(".*.new")]


def test_good_run_writes_the_table_and_the_readme_block(tmp_path):
    root = make_project(tmp_path)
    result = generate(root, "signoff", str(root / "build" / "signoff"))
    assert result.returncode == 0
    assert "reading" in result.stdout and "wrote" in result.stdout
    assert (root / "doc" / "characteristics.rst").read_text() == expected("characteristics.rst", root)
    assert (root / "README.md").read_text() == expected("README.md", root)


def test_out_folder_matches_and_the_comparison_leaves_out_the_commit(tmp_path):
    root = make_project(tmp_path)
    assert generate(root, "signoff", str(root / "build" / "signoff")).returncode == 0
    commit(root, "Tables")
    out = root / "build" / "characteristics"
    assert generate(root, "signoff", str(root / "build" / "signoff"), "--out", str(out)).returncode == 0
    table = (out / "characteristics.rst").read_text()
    assert table.replace(git(root, "rev-parse", "--short", "HEAD"), "@COMMIT@") == \
        (CASES / "expected" / "characteristics.rst").read_text()
    result = generate(root, "diff", str(out))
    assert result.returncode == 0
    assert "no difference" in result.stdout and "leaving out the lines that name the run's commit" in result.stdout

    # Change one figure in the regenerated table
    (out / "characteristics.rst").write_text(table.replace("     - 385.3\n", "     - 390.1\n"))
    result = generate(root, "diff", str(out))
    assert result.returncode == 0
    assert "-     - 385.3\n+     - 390.1\n" in result.stdout
    assert "1 of 2 files differ" in result.stdout


@pytest.mark.parametrize("case, message", [
    ("no_configuration", "has no folder numira_pfdcp for signoff/numira_pfdcp.toml"),
    ("no_corner", "has no model bench log"),
    ("no_row", "values.csv of numira has no figure for row loop_bw_low of signoff/numira.toml"),
    ("garbled_fit", "ss_125C_1v71/command.log line 3: can't parse 'vmid 1.0160 V, R1 13.18 kohm, C1 27.0'"),
    ("no_verdict", "numira/report.json has no verdict"),
])
def test_incomplete_runs_are_refused(tmp_path, case, message):
    root = make_project(tmp_path, case)
    result = generate(root, "signoff", str(root / "build" / "signoff"))
    assert result.returncode != 0
    assert message in result.stderr and "nothing was written" in result.stderr
    untouched(root)


def test_missing_corner_of_a_row_is_named(tmp_path):
    root = make_project(tmp_path)
    values = root / "build" / "signoff" / "numira" / "spec" / "values.csv"
    values.write_text("".join(line for line in values.read_text().splitlines(True)
                              if not line.startswith("osc_low,ff_n40C_1v89")))
    result = generate(root, "signoff", str(root / "build" / "signoff"))
    assert result.returncode != 0
    assert "no figure for row osc_low of signoff/numira.toml at ff_n40C_1v89" in result.stderr
    untouched(root)


def test_missing_markers_are_refused(tmp_path):
    root = make_project(tmp_path)
    readme = (root / "README.md").read_text().replace("<!-- characteristics: end -->\n", "")
    (root / "README.md").write_text(readme)
    result = generate(root, "signoff", str(root / "build" / "signoff"))
    assert result.returncode != 0
    assert "needs exactly one line '<!-- characteristics: begin -->'" in result.stderr
    assert not (root / "doc" / "characteristics.rst").exists()
    assert (root / "README.md").read_text() == readme


def test_input_changed_since_the_run_is_refused(tmp_path):
    root = make_project(tmp_path)
    (root / "benches" / "vco.sp").write_text((root / "benches" / "vco.sp").read_text() + "* changed\n")
    commit(root, "Change the deck")
    result = generate(root, "signoff", str(root / "build" / "signoff"))
    assert result.returncode != 0
    assert "input benches/vco.sp of numira differs from the file at" in result.stderr
    untouched(root)


def test_uncommitted_configuration_is_refused(tmp_path):
    root = make_project(tmp_path)
    (root / "signoff" / "numira.toml").write_text((root / "signoff" / "numira.toml").read_text() + "\n")
    result = generate(root, "signoff", str(root / "build" / "signoff"))
    assert result.returncode != 0
    assert "signoff/numira.toml differ from HEAD" in result.stderr
    untouched(root)


def test_run_of_another_commit_is_refused(tmp_path):
    root = make_project(tmp_path)
    shutil.rmtree(root / "build")
    clone = tmp_path / "clone"
    subprocess.run(["git", "clone", "-q", str(root), str(clone)], check=True, env=GIT_ENV)
    run = place_run(clone, "good")
    (root / "doc").mkdir()
    (root / "doc" / "notes.rst").write_text("Notes\n")
    commit(root, "Add notes")
    result = generate(root, "signoff", str(run))
    assert result.returncode != 0
    assert f"belongs to commit {git(clone, 'rev-parse', '--short', 'HEAD')}, but this tree is at " \
           f"{git(root, 'rev-parse', '--short', 'HEAD')}" in result.stderr
    assert not (root / "doc" / "characteristics.rst").exists()


def test_run_made_in_another_tree_is_refused(tmp_path):
    root = make_project(tmp_path, root_text="/elsewhere/numira")
    result = generate(root, "signoff", str(root / "build" / "signoff"))
    assert result.returncode != 0
    assert "ran in /elsewhere/numira" in result.stderr and "made in another tree" in result.stderr
    untouched(root)


def test_without_the_commit_check_no_commit_is_named(tmp_path):
    root = make_project(tmp_path, root_text="/elsewhere/numira")
    result = generate(root, "signoff", str(root / "build" / "signoff"), "--no-commit-check")
    assert result.returncode == 0
    table = (root / "doc" / "characteristics.rst").read_text()
    assert "run of commit unknown (generated with --no-commit-check)" in table
    assert table.replace("unknown (generated with --no-commit-check)", "@COMMIT@") == \
        (CASES / "expected" / "characteristics.rst").read_text()


def test_crossings_page(tmp_path):
    root = make_project(tmp_path)
    result = generate(root, "crossings", str(CASES / "crossings_good"))
    assert result.returncode == 0
    assert (root / "doc" / "crossings.rst").read_text() == (CASES / "expected" / "crossings.rst").read_text()


@pytest.mark.parametrize("case, message", [
    ("crossings_no_corner", "spec/vco lacks the runs ff_125C_1v71"),
    ("crossings_unfinished", "run.txt is missing, so the crossings run did not finish under make crossings"),
    ("crossings_no_verdict", "table.md gives no verdict on row osc_high"),
])
def test_incomplete_crossings_are_refused(tmp_path, case, message):
    root = make_project(tmp_path)
    result = generate(root, "crossings", str(CASES / case))
    assert result.returncode != 0
    assert message in result.stderr and "nothing was written" in result.stderr
    assert not (root / "doc" / "crossings.rst").exists()
