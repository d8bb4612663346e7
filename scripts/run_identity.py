# Identity of a sign-off run

import datetime
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
STAMP = "%Y-%m-%dT%H:%M:%SZ"
COMMIT = re.compile(r"^[0-9a-f]{40}$")
KEYS = ("commit", "tree", "started", "ended")


class IdentityError(Exception):
    pass


def git(*arguments):
    result = subprocess.run(["git", *arguments], cwd=ROOT, capture_output=True, text=True, timeout=60)
    if result.returncode != 0:
        raise IdentityError("git %s failed: %s" % (" ".join(arguments), result.stderr.strip()))
    return result.stdout


def stamp(text, where):
    try:
        return datetime.datetime.strptime(text, STAMP).replace(tzinfo=datetime.timezone.utc)
    except ValueError:
        raise IdentityError("%s: time %r is not of the form 2026-01-31T12:00:00Z" % (where, text))


def write(path, started, ended=None):
    """The commit of the work tree, whether it holds changes, and the run's start and end in UTC."""
    stamp(started, "start")
    ended = ended or datetime.datetime.now(datetime.timezone.utc).strftime(STAMP)
    commit = git("rev-parse", "HEAD").strip()
    changed = git("status", "--porcelain", "--untracked-files=no").strip()
    text = "commit %s\ntree %s\nstarted %s\nended %s\n" % (commit, "changed" if changed else "clean", started, ended)
    Path(path).write_text(text)
    return text


def read(path):
    """The four fields of an identity file, checked."""
    path = Path(path)
    if not path.is_file():
        raise IdentityError("no run identity at %s; make signoff writes it beside the run folder" % path)
    fields = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        key, _, value = line.partition(" ")
        if key not in KEYS or not value or key in fields:
            raise IdentityError("%s line %d: unexpected %r" % (path, number, line))
        fields[key] = value
    missing = [key for key in KEYS if key not in fields]
    if missing:
        raise IdentityError("%s: no %s" % (path, ", ".join(missing)))
    if not COMMIT.match(fields["commit"]):
        raise IdentityError("%s: commit %r is not a full hash" % (path, fields["commit"]))
    if fields["tree"] not in ("clean", "changed"):
        raise IdentityError("%s: tree %r is neither clean nor changed" % (path, fields["tree"]))
    started, ended = stamp(fields["started"], path), stamp(fields["ended"], path)
    if ended < started:
        raise IdentityError("%s: the run ends at %s, before it starts at %s" % (path, fields["ended"], fields["started"]))
    fields["started"], fields["ended"] = started, ended
    return fields


def text(fields):
    """Commit, tree and times as the documents cite a run."""
    started, ended = fields["started"], fields["ended"]
    end = ended.strftime("%H:%M") if ended.date() == started.date() else ended.strftime("%Y-%m-%d %H:%M")
    tree = "" if fields["tree"] == "clean" else " with uncommitted changes"
    return "commit %s%s, %s to %s UTC" % (fields["commit"][:7], tree, started.strftime("%Y-%m-%d %H:%M"), end)


def main(argv):
    if len(argv) != 2:
        print("usage: run_identity.py FILE STARTED", file=sys.stderr)
        return 2
    try:
        written = write(argv[0], argv[1])
    except (IdentityError, OSError, subprocess.SubprocessError) as error:
        print("run_identity: %s" % error, file=sys.stderr)
        return 1
    print("run_identity: %s" % " ".join(written.split()))
    return 0


if __name__ == "__main__":
    raise SystemExit(main(sys.argv[1:]))
