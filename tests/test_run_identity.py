# Identity of a sign-off run

import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "scripts"))
import run_identity  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
COMMIT = "89abcdef0123456789abcdef0123456789abcdef"
GOOD = "commit %s\ntree clean\nstarted 2026-12-24T23:50:00Z\nended 2026-12-25T00:10:00Z\n" % COMMIT


def git_head():
    return subprocess.run(["git", "rev-parse", "HEAD"], cwd=ROOT, capture_output=True, text=True).stdout.strip()


# Known files
def test_known_file_reads_and_cites(tmp_path):
    path = tmp_path / "geobal.run"
    path.write_text(GOOD)
    fields = run_identity.read(path)
    assert fields["commit"] == COMMIT
    assert run_identity.text(fields) == "commit 89abcde, 2026-12-24 23:50 to 2026-12-25 00:10 UTC"


def test_changed_tree_is_cited(tmp_path):
    path = tmp_path / "geobal.run"
    path.write_text(GOOD.replace("tree clean", "tree changed").replace("2026-12-25T00:10:00Z", "2026-12-24T23:59:00Z"))
    assert run_identity.text(run_identity.read(path)) == ("commit 89abcde with uncommitted changes, "
                                                          "2026-12-24 23:50 to 23:59 UTC")


def test_written_file_reads_back(tmp_path):
    path = tmp_path / "geobal.run"
    run_identity.write(path, "2026-12-24T10:00:00Z", "2026-12-24T10:12:00Z")
    fields = run_identity.read(path)
    assert fields["commit"] == git_head()
    assert fields["tree"] in ("clean", "changed")
    assert run_identity.text(fields).endswith("2026-12-24 10:00 to 10:12 UTC")


def test_command_line_writes_the_file(tmp_path):
    path = tmp_path / "geobal.run"
    result = subprocess.run([sys.executable, "scripts/run_identity.py", str(path), "2026-01-01T10:00:00Z"],
                            cwd=ROOT, capture_output=True, text=True, timeout=60)
    assert result.returncode == 0, result.stderr
    assert run_identity.read(path)["started"].hour == 10


# Files that must not name a run
@pytest.mark.parametrize("old, new, message", [
    ("tree clean", "tree dirty", "neither clean nor changed"),
    (COMMIT, COMMIT[:7], "not a full hash"),
    ("started 2026-12-24T23:50:00Z\n", "", "no started"),
    ("ended 2026-12-25T00:10:00Z", "ended 2026-12-24T23:40:00Z", "before it starts"),
    ("started 2026-12-24T23:50:00Z", "started 24.12.2026 23:50", "not of the form"),
    ("tree clean\n", "tree clean\ntree clean\n", "unexpected"),
    ("tree clean\n", "tree clean\nhost chip\n", "unexpected"),
])
def test_garbled_file_fails(tmp_path, old, new, message):
    path = tmp_path / "geobal.run"
    path.write_text(GOOD.replace(old, new, 1))
    with pytest.raises(run_identity.IdentityError, match=message):
        run_identity.read(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(run_identity.IdentityError, match="no run identity"):
        run_identity.read(tmp_path / "geobal.run")


def test_bad_start_is_refused(tmp_path):
    with pytest.raises(run_identity.IdentityError, match="not of the form"):
        run_identity.write(tmp_path / "geobal.run", "yesterday")
    assert not (tmp_path / "geobal.run").exists()
