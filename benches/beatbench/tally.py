# ----------------------------------------------------------------------------
# tally.py   counts printed by the logic bench and the reset test
# ----------------------------------------------------------------------------
import re
import subprocess


class TallyError(RuntimeError):
    pass


def last_count(text, name):
    """The last whole count printed as 'name = N' on a line of its own."""
    found = re.findall(rf"(?m)^{re.escape(name)} = (\S+)[ \t]*$", text)
    if not found:
        raise TallyError(f"no {name} printed")
    if not re.fullmatch(r"\d+", found[-1]):
        raise TallyError(f"{name} is not a count: {found[-1]}")
    return int(found[-1])


def run_count(command, name, cwd=None):
    """Run a command that must exit 0 and return its last count of name, and its output."""
    try:
        done = subprocess.run(command, cwd=cwd, capture_output=True, text=True)
    except OSError as error:
        raise TallyError(f"{command[0]} cannot run: {error}") from None
    if done.returncode != 0:
        lines = (done.stderr.strip() or done.stdout.strip()).splitlines()
        raise TallyError(f"{command[0]} exit {done.returncode}: {lines[-1] if lines else 'no message'}")
    return last_count(done.stdout, name), done.stdout
