import os
import re
import signal
import subprocess

from . import CharError
from ..files import reason

FAILURES = re.compile(r"(?i)^(error|.*\bfailed!|.*no such command|pperror|.*timestep too small|.*singular matrix"
                      r"|.*simulation\(s\) aborted|.*simulation interrupted|warning from checkvalid|numparam expansion errors"
                      r"|netlist line no\. \d+:|.*run spice anyway)")
# ngspice asks on the terminal after some netlist errors, and would wait there for ever
PROMPT = re.compile(r"(?i)(\(?y/n\)? ?\?|\(yes\)\??)\s*$")
VALUE = re.compile(r"^([\w()]+) = (\S+)$")
ITERATIONS = re.compile(r"^Total iterations = (\d+)$")
# an error line is explained by the lines after it, and a fatal error line comes last before ngspice exits
FOLLOWING = 12
DETAILS = 3
END_OF_DETAILS = re.compile(r"(?i)^(ngspice \d+ ->|simulation interrupted|no circuit loaded)")
FATAL = re.compile(r"(?i)fatal error")
# ngspice 45 drops a longer vector of an alter without a word, and the source keeps its old values
VECTOR = re.compile(r"=\s*\[([^\]]*)\]")
VECTOR_VALUES = 990


class Session:
    """One ngspice process in pipe mode, fed commands block by block, in its own run folder."""

    def __init__(self, folder, deck, init):
        self.folder = folder
        self.includes = [line.split(None, 1)[1] for line in deck.splitlines() if line.lower().startswith(".include ")]
        try:
            folder.mkdir(parents=True, exist_ok=True)
            (folder / "deck.cir").write_text(deck)
            (folder / ".spiceinit").write_text("\n".join(init) + "\n")
            self.transcript = open(folder / "commands.txt", "w")
            self.log = open(folder / "ngspice.log", "w")
        except OSError as error:
            raise CharError(f"cannot write to {folder}: {reason(error)}") from None
        self.blocks = 0
        # analyses sent, by kind: the cost of a run is counted in these
        self.runs = {"tran": 0, "op": 0, "dc": 0}
        self.pending = ""
        self.question = None
        self.failed = False
        self.busy = False
        try:
            # in a session of its own, ngspice does not see a Ctrl-C, which would stop a transient halfway
            # and let the next command measure it; the job that is interrupted kills it instead
            self.process = subprocess.Popen(["ngspice", "-p", "deck.cir"], cwd=folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, start_new_session=True)
        except FileNotFoundError:
            raise CharError("ngspice is not installed") from None
        try:
            banner = self.run(["set noaskquit", "set num_threads=1"])
            if not any(line.startswith("Circuit:") for line in banner):
                self._fail(f"ngspice did not load {self._deck()}")
        except BaseException:
            self.failed = True
            self.close()
            raise

    def _deck(self):
        deck = self.folder / "deck.cir"
        return f"{deck} with {', '.join(self.includes)}" if self.includes else str(deck)

    def run(self, commands):
        """Send a block of commands and return what ngspice printed; any error line stops the run."""
        for command in commands:
            vector = VECTOR.search(command)
            if vector and len(vector.group(1).split()) > VECTOR_VALUES:
                raise CharError(f"{command.split('=')[0].strip()} sets {len(vector.group(1).split())} values, more than "
                                f"the {VECTOR_VALUES} that ngspice takes in one vector")
        for command in commands:
            kind = command.split(None, 1)[0].lower() if command.strip() else ""
            if kind in self.runs:
                self.runs[kind] += 1
        self.blocks += 1
        self.busy = True
        marker = f"@@end {self.blocks}"
        text = "\n".join(commands) + f"\necho {marker}\n"
        self.transcript.write(text)
        self.transcript.flush()
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            # ngspice has ended, and what it printed last is read below
            pass
        lines, failure = [], []
        for line in self._lines():
            self.log.write(line + "\n")
            if line.strip() == marker:
                break
            if failure or FAILURES.match(line.strip()):
                failure.append(line.strip())
                if len(failure) > FOLLOWING or PROMPT.search(line):
                    break
            else:
                lines.append(line)
        else:
            if not failure:
                ended = "ended early" if self.question is None else f"stopped to ask: {self.question}"
                self._fail(f"ngspice {ended}; see {self.folder / 'ngspice.log'}")
        if failure:
            if self.blocks == 1:
                self._fail(f"ngspice could not load {self._deck()}: {cause(failure)}")
            self._fail(f"ngspice: {cause(failure)} (block {self.blocks} of {self.folder / 'commands.txt'})")
        self.busy = False
        return lines

    def _lines(self):
        """Lines of ngspice's output, up to its end or a question that it asks."""
        while True:
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                return
            *complete, self.pending = (self.pending + chunk.decode(errors="replace")).split("\n")
            yield from complete
            if PROMPT.search(self.pending):
                self.log.write(self.pending + "\n")
                self.question = self.pending.strip()
                return

    def _fail(self, message):
        self.failed = True
        self.log.flush()
        raise CharError(message)

    def values(self, commands, names):
        """Run commands, then print each name and read back its number."""
        lines = self.run(list(commands) + [f"print {name}" for name in names])
        found = {}
        for line in lines:
            match = VALUE.match(line.strip())
            if match and match.group(1) in names:
                try:
                    found[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise CharError(f"ngspice printed {line.strip()!r}, not a number") from None
        missing = [name for name in names if name not in found]
        if missing:
            raise CharError(f"ngspice gave no value for {', '.join(missing)} (block {self.blocks} of {self.folder / 'commands.txt'})")
        return found

    def iterations(self):
        """Newton iterations of every analysis of this process so far, a measure of its work that other runs on
        the machine do not disturb."""
        for line in self.run(["rusage totiter"]):
            match = ITERATIONS.match(line.strip())
            if match:
                return int(match.group(1))
        self._fail(f"ngspice printed no count of iterations (block {self.blocks} of {self.folder / 'commands.txt'})")

    def close(self):
        """Quit ngspice, or stop it after a failure or within a block, and return the CPU seconds that it used."""
        if self.failed or self.busy:
            # os.kill, not Popen.kill, which would reap an ngspice that has exited and leave wait4 nothing
            os.kill(self.process.pid, signal.SIGKILL)
        try:
            self.process.stdin.write(b"quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.process.stdout.close()
        self.transcript.close()
        self.log.close()
        return usage.ru_utime + usage.ru_stime


def cause(failure):
    """ngspice's first error line with the lines that explain it, and its fatal error line, as one line."""
    first, *rest = [" ".join(line.split()) for line in failure]
    details = []
    for line in rest:
        if not line or END_OF_DETAILS.match(line) or FAILURES.match(line) or len(details) == DETAILS:
            break
        details.append(line)
    details += [line for line in rest if FATAL.search(line)][:1]
    if not details:
        return first
    return f"{first} {' / '.join(details)}" if first.endswith(":") else " / ".join([first] + details)
