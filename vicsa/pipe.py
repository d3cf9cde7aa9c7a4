"""ngspice through its pipe"""

import os
import subprocess


class SimulationError(RuntimeError):
    """ngspice failed or left no table."""


def has_error(text):
    """ngspice's own error lines."""
    return any(line.lstrip().lower().startswith("error") for line in text.splitlines())


class Session:
    """One ngspice process on a deck, fed command by command. Each command
    is followed by an echo of a marker, so that its output is whole when the
    marker comes back; everything ngspice prints goes to the log."""

    def __init__(self, directory, deck, log_name):
        self.count = 0
        self.log = open(os.path.join(directory, log_name), "w")
        self.process = subprocess.Popen(["ngspice", "-p", deck], cwd=directory, text=True,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE,
                                        stderr=subprocess.STDOUT)
        self.command("set wr_singlescale")
        self.command("set wr_vecnames")

    def command(self, text):
        """Send one command and wait until ngspice has done it."""
        self.count += 1
        marker = f"vicsa_done_{self.count}"
        try:
            self.process.stdin.write(f"{text}\necho {marker}\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SimulationError(f"ngspice left the pipe; see {self.log.name}") from None
        output = []
        for line in self.process.stdout:
            self.log.write(line)
            if line.strip() == marker:
                break
            output.append(line)
        else:
            raise SimulationError(f"ngspice ended in the middle of '{text}'; see {self.log.name}")
        text_out = "".join(output)
        if has_error(text_out):
            raise SimulationError(f"ngspice reported an error at '{text}'; see {self.log.name}")
        return text_out

    def ask(self, words):
        """The value that ngspice echoes after a tag."""
        tag = words.split()[0]
        for line in self.command(f"echo {words}").splitlines():
            fields = line.split()
            if fields[:1] == [tag] and len(fields) == 2:
                return fields[1]
        raise SimulationError(f"ngspice did not answer '{words}'")

    def close(self):
        if self.process is not None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.flush()
                self.process.wait(timeout=60)
            except (BrokenPipeError, subprocess.TimeoutExpired):
                self.process.kill()
            self.process = None
        if not self.log.closed:
            self.log.close()
