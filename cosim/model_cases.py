"""Model parameters of the logic cases, copied from a blocks run and stamped with the tree they came from."""
import argparse
import hashlib
import json
import re
import subprocess
import sys
from pathlib import Path

from model.params import LoopParams

ROOT = Path(__file__).resolve().parents[1]
CASES_DIR = ROOT / "tests" / "cases"
STAMP = re.compile(r"circuits/ and layout/ring\.tcl and ring_merge\.tcl sha256 ([0-9a-f]{16})\b")


def tree_hash(root=ROOT):
    """sha256 of every file under circuits/ and of the two layout scripts, names included.

    ring_merge.tcl counts too, because its netlist is the ring that the blocks bench simulates.
    """
    root = Path(root)
    files = sorted(path for path in (root / "circuits").rglob("*") if path.is_file())
    if not files:
        raise FileNotFoundError(f"no files under {root / 'circuits'}")
    files += [root / "layout" / "ring.tcl", root / "layout" / "ring_merge.tcl"]
    digest = hashlib.sha256()
    for path in files:
        digest.update(path.relative_to(root).as_posix().encode() + b"\0")
        digest.update(path.read_bytes() + b"\0")
    return digest.hexdigest()[:16]


def stamp_hash(generated_by):
    """The tree hash that a model file's generated_by line records."""
    match = STAMP.search(generated_by or "")
    if not match:
        raise ValueError(f"no circuits/ and layout script hash in {generated_by!r}")
    return match.group(1)


def commit(root=ROOT):
    def git(*args):
        return subprocess.run(["git", "-C", str(root), *args], capture_output=True, text=True, check=True)

    # the files that make model-cases writes are no change to what it simulates
    head = git("rev-parse", "--short", "HEAD").stdout.strip()
    changed = git("status", "--porcelain", "--untracked-files=no", "--", ".",
                  ":(exclude,glob)tests/cases/model_*.json").stdout.strip()
    return f"{head} with local changes" if changed else head


def write_case(run, corner, command, out_dir=CASES_DIR, root=ROOT):
    """Copies run/loop_params.json to out_dir/model_CORNER.json with its stamp. Returns the path."""
    source = Path(run) / "loop_params.json"
    if not source.is_file():
        raise FileNotFoundError(f"{source} not found, so the blocks run wrote no parameters")
    data = json.loads(source.read_text())
    LoopParams.from_json(data)
    if data["corner"] != corner:
        raise ValueError(f"{source} is of corner {data['corner']}, not {corner}")

    # The cases must run on the drawn ring, never on its schematic
    if "ring extracted" not in data["source"]:
        raise ValueError(f"{source} was measured on {data['source']!r}, not on the extracted ring")

    data["generated_by"] = (f"make model-cases: loop_params.json of `{command}` at commit {commit(root)}, "
                            f"circuits/ and layout/ring.tcl and ring_merge.tcl sha256 {tree_hash(root)}")
    out = Path(out_dir) / f"model_{corner}.json"
    out.write_text(json.dumps(data, indent=2) + "\n")
    return out


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("corner")
    parser.add_argument("run", help="the blocks run's folder")
    parser.add_argument("--command", required=True, help="the command that made the run")
    args = parser.parse_args(argv)
    try:
        out = write_case(args.run, args.corner, args.command)
    except (OSError, ValueError, KeyError) as error:
        print(f"model-cases: {error}", file=sys.stderr)
        return 1
    print(f"model-cases: wrote {out.relative_to(ROOT)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
