import os
import shutil
import subprocess
import sys
import tempfile
import unittest

SCRIPT = os.path.join(os.path.dirname(os.path.abspath(__file__)), os.pardir,
                      "checks", "pending_history.py")

ALPHA = "rectifier:spec:vcr    the steady bench is not built yet\n"
BETA = "brief:cell:ccdd_conv2 the two-stage ladder is not tiled yet\n"
GAMMA = "review:table          the table is not written yet\n"


class PendingHistory(unittest.TestCase):
    def setUp(self):
        self.scratch = tempfile.TemporaryDirectory()
        self.repo = os.path.join(self.scratch.name, "repo")
        os.makedirs(os.path.join(self.repo, "signoff"))
        # keep the caller's git config and any enclosing repository out of the tests
        self.env = dict(os.environ, GIT_CONFIG_GLOBAL=os.devnull,
                        GIT_CONFIG_SYSTEM=os.devnull,
                        GIT_CEILING_DIRECTORIES=self.scratch.name)

    def tearDown(self):
        self.scratch.cleanup()

    def git(self, *args, cwd=None):
        return subprocess.run(["git", *args], cwd=cwd or self.repo, env=self.env,
                              check=True, capture_output=True, text=True).stdout.strip()

    def write(self, *rows):
        with open(os.path.join(self.repo, "signoff", "pending"), "wb") as handle:
            handle.write("".join(rows).encode("utf-8", "surrogateescape"))

    def commit(self, *rows):
        if not os.path.isdir(os.path.join(self.repo, ".git")):
            self.git("init", "-q")
        self.write(*rows)
        self.git("add", "-A")
        self.git("-c", "user.name=test", "-c", "user.email=test@example.invalid",
                 "commit", "-q", "--allow-empty", "-m", "step")
        return self.git("rev-parse", "HEAD")

    def run_check(self, repo=None, env=None):
        result = subprocess.run([sys.executable, SCRIPT, "--repo", repo or self.repo],
                                env=env or self.env, capture_output=True, text=True)
        return result.returncode, result.stdout + result.stderr

    def test_readded_row_fails(self):
        self.commit(ALPHA, BETA)
        removal = self.commit(ALPHA)
        self.write(ALPHA, BETA)
        code, output = self.run_check()
        self.assertEqual(code, 1, output)
        self.assertIn(f"signoff/pending:2: brief:cell:ccdd_conv2 listed again, removed in {removal[:12]}",
                      output)
        self.assertNotIn("rectifier:spec:vcr", output)

    def test_earliest_removal_is_named(self):
        self.commit(ALPHA, BETA)
        first = self.commit(ALPHA)
        self.commit(ALPHA, BETA)
        second = self.commit(ALPHA)
        self.write(ALPHA, BETA)
        code, output = self.run_check()
        self.assertEqual(code, 1, output)
        self.assertIn(f"removed in {first[:12]}", output)
        self.assertNotIn(second[:12], output)

    def test_new_row_passes(self):
        self.commit(ALPHA)
        self.commit(ALPHA, BETA)
        self.write(ALPHA, BETA, GAMMA)
        code, output = self.run_check()
        self.assertEqual(code, 0, output)
        self.assertIn("3 rows, 0 removed keys", output)
        self.assertIn("none listed again", output)

    def test_reason_change_passes(self):
        self.commit(ALPHA, BETA)
        self.commit(ALPHA, "brief:cell:ccdd_conv2 the ladder is drawn but not tiled yet\n")
        code, output = self.run_check()
        self.assertEqual(code, 0, output)
        self.assertIn("0 removed keys", output)

    def test_removed_readded_removed_clean_passes(self):
        self.commit(ALPHA, BETA)
        self.commit(ALPHA)
        self.commit(ALPHA, BETA)
        self.commit(ALPHA)
        code, output = self.run_check()
        self.assertEqual(code, 0, output)
        self.assertIn("1 rows, 1 removed keys over 4 commits", output)

    def test_two_readded_keys_reported_in_either_order(self):
        self.commit(ALPHA, BETA, GAMMA)
        first = self.commit(BETA, GAMMA)
        second = self.commit(GAMMA)
        for rows, numbers in (((ALPHA, BETA, GAMMA), (1, 2)), ((BETA, ALPHA, GAMMA), (2, 1))):
            with self.subTest(order=rows[0].split()[0]):
                self.write(*rows)
                code, output = self.run_check()
                self.assertEqual(code, 1, output)
                self.assertIn(f":{numbers[0]}: rectifier:spec:vcr listed again, removed in {first[:12]}",
                              output)
                self.assertIn(f":{numbers[1]}: brief:cell:ccdd_conv2 listed again, removed in {second[:12]}",
                              output)
                self.assertEqual(len(output.splitlines()), 2, output)

    def test_missing_file_fails(self):
        self.commit(ALPHA)
        os.remove(os.path.join(self.repo, "signoff", "pending"))
        code, output = self.run_check()
        self.assertEqual(code, 2, output)
        self.assertIn("signoff/pending: no such file", output)

    def test_garbled_line_fails(self):
        cases = {
            "rectifier:spec:vcr\n": "has no reason",
            "rectifier:spec:vcr   \n": "has no reason",
            "rectifiervcr the bench is not built\n": "has no colon",
            "rectifier:spec:v$r the bench is not built\n": "stray character '$'",
            "rectifier::vcr the bench is not built\n": "empty word",
            "rectifier:spec:vcr: the bench is not built\n": "empty word",
            " rectifier:spec:vcr the bench is not built\n": "starts with whitespace",
            "rectifier:spec:vcr the bench is not built\r\n": "control character",
        }
        self.commit(ALPHA)
        for line, reason in cases.items():
            with self.subTest(line=line):
                self.write("# comment\n", "\n", line)
                code, output = self.run_check()
                self.assertEqual(code, 2, output)
                self.assertIn("signoff/pending:3: garbled line", output)
                self.assertIn(reason, output)

    def test_mended_garbled_row_passes(self):
        self.commit(ALPHA, "review:table\n")
        self.commit(ALPHA, GAMMA)
        code, output = self.run_check()
        self.assertEqual(code, 0, output)
        self.assertIn("2 rows, 0 removed keys over 2 commits", output)

    def test_removed_garbled_row_listed_again_fails(self):
        self.commit(ALPHA, "review:table\n")
        removal = self.commit(ALPHA)
        self.write(ALPHA, GAMMA)
        code, output = self.run_check()
        self.assertEqual(code, 1, output)
        self.assertIn(f"signoff/pending:2: review:table listed again, removed in {removal[:12]}", output)

    def test_past_lines_keyed_by_first_token(self):
        # the last case keys as review:table$, so review:table is new there
        cases = (
            ("leading whitespace", " review:table the table is not written yet\n", 1),
            ("carriage return", "review:table\r\n", 1),
            ("not utf-8", "review:table \udcff\n", 1),
            ("stray character", "review:table$ x\n", 0),
        )
        for name, line, expected in cases:
            with self.subTest(line=name):
                shutil.rmtree(os.path.join(self.repo, ".git"), ignore_errors=True)
                self.commit(ALPHA, line)
                removal = self.commit(ALPHA)
                self.write(ALPHA, GAMMA)
                code, output = self.run_check()
                self.assertEqual(code, expected, output)
                if expected:
                    self.assertIn(f"review:table listed again, removed in {removal[:12]}", output)
                else:
                    self.assertIn("2 rows, 1 removed keys", output)

    def test_garbled_current_file_fails_after_mended_history(self):
        self.commit(ALPHA, "review:table\n")
        self.commit(ALPHA)
        self.write(ALPHA, "brief:cell:ccdd_conv2\n")
        code, output = self.run_check()
        self.assertEqual(code, 2, output)
        self.assertIn("signoff/pending:2: garbled line, key 'brief:cell:ccdd_conv2' has no reason", output)

    def test_not_a_repository_fails(self):
        self.write(ALPHA)
        code, output = self.run_check()
        self.assertEqual(code, 2, output)
        self.assertIn("not a git repository", output)

    def test_git_missing_fails(self):
        self.commit(ALPHA)
        empty = os.path.join(self.scratch.name, "bin")
        os.mkdir(empty)
        code, output = self.run_check(env=dict(self.env, PATH=empty))
        self.assertEqual(code, 2, output)
        self.assertIn("git not found", output)

    def test_shallow_clone_fails(self):
        self.commit(ALPHA, BETA)
        self.commit(ALPHA)
        clone = os.path.join(self.scratch.name, "clone")
        self.git("clone", "-q", "--depth", "1", "file://" + self.repo, clone)
        code, output = self.run_check(repo=clone)
        self.assertEqual(code, 2, output)
        self.assertIn("shallow clone", output)

    def test_no_commit_says_so(self):
        self.git("init", "-q")
        self.write(ALPHA)
        code, output = self.run_check()
        self.assertEqual(code, 0, output)
        self.assertIn("no commit yet so no history", output)


if __name__ == "__main__":
    unittest.main()
