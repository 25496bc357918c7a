import os
import re
import subprocess

from . import CharError

FAILURES = re.compile(r"(?i)^(error|.*\bfailed!|.*no such command|pperror|.*timestep too small|.*singular matrix"
                      r"|.*simulation\(s\) aborted|warning from checkvalid|numparam expansion errors|.*run spice anyway)")
# ngspice asks on the terminal after some netlist errors, and would wait there for ever
PROMPT = re.compile(r"(?i)(y/n ?\?|\(yes\)\??)\s*$")
VALUE = re.compile(r"^([\w()]+) = (\S+)$")


class Session:
    """One ngspice process in pipe mode, fed commands block by block, in its own run folder."""

    def __init__(self, folder, deck, init):
        self.folder = folder
        folder.mkdir(parents=True, exist_ok=True)
        (folder / "deck.cir").write_text(deck)
        (folder / ".spiceinit").write_text("\n".join(init) + "\n")
        self.transcript = open(folder / "commands.txt", "w")
        self.log = open(folder / "ngspice.log", "w")
        self.blocks = 0
        self.pending = ""
        self.failed = False
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "deck.cir"], cwd=folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise CharError("ngspice is not installed") from None
        try:
            banner = self.run(["set noaskquit", "set num_threads=1"])
            if not any(line.startswith("Circuit:") for line in banner):
                self._fail(f"ngspice did not load {folder / 'deck.cir'}")
        except CharError:
            self.close()
            raise

    def run(self, commands):
        """Send a block of commands and return what ngspice printed; any error line stops the run."""
        self.blocks += 1
        marker = f"@@end {self.blocks}"
        text = "\n".join(commands) + f"\necho {marker}\n"
        self.transcript.write(text)
        try:
            self.process.stdin.write(text.encode())
            self.process.stdin.flush()
        except BrokenPipeError:
            self._fail(f"ngspice ended early; see {self.folder / 'ngspice.log'}")
        lines = []
        for line in self._lines():
            self.log.write(line + "\n")
            if line.strip() == marker:
                return lines
            lines.append(line)
            if FAILURES.match(line.strip()):
                self._fail(f"ngspice: {line.strip()} (block {self.blocks} of {self.folder / 'commands.txt'})")

    def _lines(self):
        while True:
            chunk = os.read(self.process.stdout.fileno(), 65536)
            if not chunk:
                self._fail(f"ngspice ended early; see {self.folder / 'ngspice.log'}")
            *complete, self.pending = (self.pending + chunk.decode(errors="replace")).split("\n")
            yield from complete
            if PROMPT.search(self.pending):
                self.log.write(self.pending + "\n")
                self._fail(f"ngspice stopped to ask: {self.pending.strip()}; see {self.folder / 'ngspice.log'}")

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

    def close(self):
        """Quit ngspice, or stop it after a failure, and return the CPU seconds that it used."""
        if self.failed:
            self.process.kill()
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
