#!/usr/bin/env python3
import argparse
import os
import re
import shutil
import subprocess
import sys

WORD = re.compile(r"[A-Za-z0-9_.*-]+")
CONTROL = re.compile(r"[\x00-\x08\x0a-\x1f\x7f]")


class CheckError(Exception):
    pass


class Finding(Exception):
    def __init__(self, lines):
        self.lines = lines


def garbled_reason(line):
    if CONTROL.search(line):
        return "stray control character"
    if line[0].isspace():
        return "line starts with whitespace"
    parts = line.split(None, 1)
    key = parts[0]
    if ":" not in key:
        return f"key {key!r} has no colon"
    for word in key.split(":"):
        if not word:
            return f"key {key!r} has an empty word"
        if not WORD.fullmatch(word):
            stray = next(c for c in word if not WORD.fullmatch(c))
            return f"key {key!r} has stray character {stray!r}"
    if len(parts) < 2:
        return f"key {key!r} has no reason"
    return None


def parse_rows(data, name):
    rows = []
    for number, raw in enumerate(data.split(b"\n"), start=1):
        try:
            line = raw.decode("utf-8")
        except UnicodeDecodeError:
            raise CheckError(f"{name}:{number}: not valid utf-8")
        line = line.rstrip(" \t")
        if not line or line.startswith("#"):
            continue
        reason = garbled_reason(line)
        if reason:
            raise CheckError(f"{name}:{number}: garbled line, {reason}")
        rows.append((number, line.split(None, 1)[0]))
    return rows


def keys_of(data):
    # past commits are read for their keys only, so a row mended later never blocks the check
    keys = set()
    for raw in data.split(b"\n"):
        words = raw.split()
        if words:
            keys.add(words[0].decode("utf-8", "replace"))
    return keys


def git(top, *args):
    try:
        result = subprocess.run(["git", "-C", top, *args], capture_output=True)
    except OSError as error:
        raise CheckError(f"cannot run git: {error}")
    if result.returncode != 0:
        message = result.stderr.decode("utf-8", "replace").strip()
        raise CheckError(f"git {' '.join(args)} failed in {top}: {message}")
    return result.stdout


def git_text(top, *args):
    return git(top, *args).decode("utf-8").split()


def check(repo, name):
    path = os.path.join(repo, name)
    if not os.path.isfile(path):
        raise CheckError(f"{name}: no such file in {repo}")
    with open(path, "rb") as handle:
        current = parse_rows(handle.read(), name)

    # repository and file path as git sees them
    if shutil.which("git") is None:
        raise CheckError("git not found on PATH")
    try:
        top = git(repo, "rev-parse", "--show-toplevel").decode().strip()
    except CheckError as error:
        raise CheckError(f"{repo}: not a git repository ({error})")
    tracked = os.path.relpath(os.path.realpath(path), os.path.realpath(top))
    if tracked.startswith(os.pardir):
        raise CheckError(f"{name}: outside the repository {top}")
    tracked = tracked.replace(os.sep, "/")

    # a shallow clone hides the commits that removed rows, so it is refused
    if git_text(top, "rev-parse", "--is-shallow-repository") != ["false"]:
        raise CheckError(f"{top}: shallow clone, fetch the full history")
    if subprocess.run(["git", "-C", top, "rev-parse", "--verify", "-q", "HEAD"],
                      capture_output=True).returncode != 0:
        return f"pending history: {len(current)} rows, no commit yet so no history, nothing removed"

    # every key that a commit took out, with the first commit that did
    parents = {}
    for line in git(top, "rev-list", "--parents", "HEAD").decode().splitlines():
        commit, *rest = line.split()
        parents[commit] = rest
    commits = git_text(top, "rev-list", "--reverse", "--topo-order",
                       "--full-history", "HEAD", "--", tracked)
    cache = {}

    def keys_at(commit):
        if commit not in cache:
            listing = git(top, "ls-tree", commit, "--", tracked).decode().split()
            if not listing:
                cache[commit] = set()
            elif listing[1] != "blob":
                raise CheckError(f"{tracked}: not a file in commit {commit[:12]}")
            else:
                cache[commit] = keys_of(git(top, "cat-file", "blob", listing[2]))
        return cache[commit]

    removed = {}
    for commit in commits:
        for parent in parents[commit]:
            for key in sorted(keys_at(parent) - keys_at(commit)):
                removed.setdefault(key, commit)

    offending = [f"{name}:{number}: {key} listed again, removed in {removed[key][:12]}"
                 for number, key in current if key in removed]
    if offending:
        raise Finding(offending)
    if not commits:
        return f"pending history: {len(current)} rows, no commit touches {tracked}, nothing removed"
    return (f"pending history: {len(current)} rows, {len(removed)} removed keys "
            f"over {len(commits)} commits, none listed again")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--repo", default=".")
    parser.add_argument("--file", default="signoff/pending")
    args = parser.parse_args()

    try:
        print(check(args.repo, args.file))
    except CheckError as error:
        print(f"pending history: {error}", file=sys.stderr)
        return 2
    except Finding as finding:
        print("\n".join(finding.lines))
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
