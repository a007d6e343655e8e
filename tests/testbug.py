"""Deliberate test bugs kept as patches (tests/cases/**/*.patch), applied to copies in a test's tmp_path.

A check's negative control is a damaged copy of its input that the check must fail; the damage is a
unified diff whose first line says it is a deliberate test bug, so no switch in the product can plant
it. GNU patch applies it with no fuzz: a hunk that does not match the copy exactly (a flow that wrote
the netlist otherwise) stops the test instead of damaging something else. Lines may move (an offset).
"""
import shutil
import subprocess

HEADER = "# Deliberate test bug ("


def apply(patch, src, dst):
    """dst: a copy of src with the deliberate test bug `patch` applied; returns dst."""
    text = patch.read_text()
    assert text.startswith(HEADER), f"{patch}: its first line must say it is a deliberate test bug"
    shutil.copyfile(src, dst)
    p = subprocess.run(["patch", "--batch", "--fuzz=0", "--no-backup-if-mismatch", "--reject-file=-",
                        str(dst), "-i", str(patch)], capture_output=True, text=True)
    print(f"patch {patch.name} -> {dst}: {p.stdout.strip()} {p.stderr.strip()}")
    assert p.returncode == 0, f"{patch} does not apply to {src}: {p.stdout}{p.stderr}"
    assert dst.read_bytes() != src.read_bytes()
    return dst
