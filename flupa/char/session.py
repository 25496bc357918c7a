import os
import re
import subprocess

from . import CharError

FAILURES = re.compile(r"(?i)^(error|.*\bfailed!|.*no such command|pperror|.*timestep too small|.*singular matrix"
                      r"|.*simulation\(s\) aborted|warning from checkvalid)")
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
        try:
            self.process = subprocess.Popen(["ngspice", "-p", "deck.cir"], cwd=folder, stdin=subprocess.PIPE,
                                            stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True, bufsize=1)
        except FileNotFoundError:
            raise CharError("ngspice is not installed") from None
        banner = self.run(["set noaskquit", "set num_threads=1"])
        if not any(line.startswith("Circuit:") for line in banner):
            raise CharError(f"ngspice did not load {folder / 'deck.cir'}")

    def run(self, commands):
        """Send a block of commands and return what ngspice printed; any error line stops the run."""
        self.blocks += 1
        marker = f"@@end {self.blocks}"
        text = "\n".join(commands) + f"\necho {marker}\n"
        self.transcript.write(text)
        try:
            self.process.stdin.write(text)
            self.process.stdin.flush()
        except BrokenPipeError:
            raise CharError(f"ngspice ended early; see {self.folder / 'ngspice.log'}") from None
        lines = []
        while True:
            line = self.process.stdout.readline()
            if not line:
                raise CharError(f"ngspice ended early; see {self.folder / 'ngspice.log'}")
            line = line.rstrip("\n")
            self.log.write(line + "\n")
            if line.strip() == marker:
                break
            lines.append(line)
            if FAILURES.match(line.strip()):
                self.log.flush()
                raise CharError(f"ngspice: {line.strip()} (block {self.blocks} of {self.folder / 'commands.txt'})")
        return lines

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
        """Quit ngspice and return the CPU seconds that it used."""
        try:
            self.process.stdin.write("quit\n")
            self.process.stdin.close()
        except BrokenPipeError:
            pass
        _, status, usage = os.wait4(self.process.pid, 0)
        self.process.returncode = os.waitstatus_to_exitcode(status)
        self.process.stdout.close()
        self.transcript.close()
        self.log.close()
        return usage.ru_utime + usage.ru_stime
