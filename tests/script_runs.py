import re
import subprocess
import sys


def runner(script):
    """A function that runs `script` under this Python with the arguments given."""
    def run(*args):
        return subprocess.run([sys.executable, str(script), *map(str, args)], capture_output=True, text=True)
    return run


def figures(stdout):
    return {name: float(value) for name, value in re.findall(r"^(\w+) = (\S+)$", stdout, re.M)}
