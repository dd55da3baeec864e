"""Tally of a Python test suite, printed as the other suites print it."""

import subprocess
import sys


class Suite:
    def __init__(self, name, expected_misses=()):
        self.name = name
        self.expected_misses = set(expected_misses)
        self.passed = 0
        self.failed = 0

    def check(self, name, condition, detail=""):
        if condition:
            self.passed += 1
            print(f"ok    {name}")
        elif name in self.expected_misses:
            print(f"miss  {name} (listed) {detail}")
        else:
            self.failed += 1
            print(f"FAIL  {name} {detail}")

    def finish(self):
        print(f"{self.name}: {self.passed} passed, {self.failed} failed")
        return 1 if self.failed else 0


def run_script(script, *arguments):
    """Exit status, the 'name = number' figures and the whole output of a script."""
    result = subprocess.run([sys.executable, script, *arguments], capture_output=True, text=True)
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures, result.stdout + result.stderr
