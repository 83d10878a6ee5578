import json
import subprocess

import pytest

from cosim import model_cases
from cosim.model_cases import stamp_hash, tree_hash, write_case

CORNERS = ("tt", "ss_hot", "ff_cold")


# the committed files against the tree

@pytest.mark.parametrize("corner", CORNERS)
def test_model_case_stamp_matches_the_tree(corner):
    path = model_cases.CASES_DIR / f"model_{corner}.json"
    data = json.loads(path.read_text())
    assert "ring extracted" in data["source"], f"{path.name} was measured on {data['source']}"
    assert stamp_hash(data.get("generated_by")) == tree_hash(), \
        f"{path.name} comes from other circuits or other layout scripts; run make model-cases"


# the hash

def tree(tmp_path):
    (tmp_path / "circuits").mkdir(parents=True)
    (tmp_path / "layout").mkdir()
    (tmp_path / "circuits" / "cp.spice").write_text(".subckt cp a b\n.ends\n")
    (tmp_path / "circuits" / "lpf.spice").write_text(".subckt lpf a b\n.ends\n")
    (tmp_path / "layout" / "ring.tcl").write_text("box 0 0 1 1\n")
    (tmp_path / "layout" / "ring_merge.tcl").write_text("extract all\n")
    return tmp_path


def test_hash_follows_every_file(tmp_path):
    root = tree(tmp_path)
    first = tree_hash(root)
    assert len(first) == 16 and first == tree_hash(root)

    (root / "layout" / "ring.tcl").write_text("box 0 0 1 2\n")
    second = tree_hash(root)
    assert second != first

    (root / "layout" / "ring_merge.tcl").write_text("extract all\nflatten\n")
    assert tree_hash(root) not in (first, second)
    second = tree_hash(root)

    (root / "circuits" / "new.spice").write_text("")
    third = tree_hash(root)
    assert third != second

    (root / "circuits" / "new.spice").rename(root / "circuits" / "other.spice")
    assert tree_hash(root) != third


def test_hash_without_circuits_fails(tmp_path):
    (tmp_path / "layout").mkdir()
    (tmp_path / "layout" / "ring.tcl").write_text("")
    with pytest.raises(FileNotFoundError):
        tree_hash(tmp_path)


def test_stamp_without_hash_fails():
    with pytest.raises(ValueError):
        stamp_hash("make model-cases, blocks bench at tt, circuits at 843a800, sha256 b9ffbb140fccaff9")
    with pytest.raises(ValueError):
        stamp_hash(None)


# writing a case

def run_folder(tmp_path, **fields):
    data = json.loads((model_cases.CASES_DIR / "model_example.json").read_text())
    data.pop("note", None)
    data.update({"source": "ring extracted by the project, other blocks schematic", **fields})
    run = tmp_path / "run"
    run.mkdir()
    (run / "loop_params.json").write_text(json.dumps(data))
    return run


def git_tree(tmp_path):
    root = tree(tmp_path / "tree")
    for command in (["init", "-q"], ["add", "."], ["-c", "user.name=test", "-c", "user.email=test@invalid",
                                                   "commit", "-q", "-m", "tree"]):
        subprocess.run(["git", "-C", str(root), *command], check=True)
    return root


def test_written_case_carries_command_commit_and_hash(tmp_path):
    root = git_tree(tmp_path)
    out = write_case(run_folder(tmp_path), "tt", "signoff sim signoff/kowlane.toml blocks --corner tt",
                     out_dir=tmp_path, root=root)
    stamp = json.loads(out.read_text())["generated_by"]
    assert "`signoff sim signoff/kowlane.toml blocks --corner tt`" in stamp
    head = subprocess.run(["git", "-C", str(root), "rev-parse", "--short", "HEAD"],
                          capture_output=True, text=True, check=True).stdout.strip()
    assert f"commit {head}," in stamp
    assert stamp_hash(stamp) == tree_hash(root)


def test_commit_says_whether_the_tree_changed(tmp_path):
    root = git_tree(tmp_path)
    (root / "tests" / "cases").mkdir(parents=True)
    head = model_cases.commit(root)
    assert "local changes" not in head

    (root / "tests" / "cases" / "model_tt.json").write_text("{}\n")
    subprocess.run(["git", "-C", str(root), "add", "."], check=True)
    assert model_cases.commit(root) == head

    (root / "circuits" / "cp.spice").write_text(".subckt cp a b c\n.ends\n")
    assert model_cases.commit(root) == f"{head} with local changes"


def test_schematic_parameters_are_refused(tmp_path):
    run = run_folder(tmp_path, source="schematic")
    with pytest.raises(ValueError):
        write_case(run, "tt", "blocks", out_dir=tmp_path, root=git_tree(tmp_path))


def test_wrong_corner_or_missing_run_is_refused(tmp_path):
    root = git_tree(tmp_path)
    with pytest.raises(ValueError):
        write_case(run_folder(tmp_path), "ss_hot", "blocks", out_dir=tmp_path, root=root)
    with pytest.raises(FileNotFoundError):
        write_case(tmp_path / "nothing", "tt", "blocks", out_dir=tmp_path, root=root)
