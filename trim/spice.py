"""One ngspice session in pipe mode, and the reading of what it prints.

ngspice -p reads commands on its standard input and answers on its standard output.
Each batch of commands ends with `echo <token>`, and the answer is read up to that
token, so Python decides the next command from the last answer while the circuit,
and with it one mismatch draw, stays loaded. Every answer is copied to a log file and
checked for the lines that make a result worthless (errors, failed measures).
"""

import math
import re
import shutil
import subprocess

NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
PROMPT = re.compile(r"^(?:ngspice \d+ -> )+")
# Lines after which nothing that ngspice printed can be trusted.
PROBLEMS = re.compile(
    r"^\s*((error|fatal)\b(?!\s*=)|error:)|failed!|simulation\(s\) aborted|interrupted due to error|"
    r"timestep too small|no such command|no such vector|is not available or has zero length|"
    r"is not a valid .* line, ignored|^undefined parameter|unable to open input file|"
    r"too (few|many) parameters for subcircuit|unknown subckt|could not find a valid modelname",
    re.I)


class SpiceError(Exception):
    """ngspice failed, or printed something that can't be read as the measurement asked for."""


def lines_of(text):
    """The lines of an answer, without ngspice's prompts."""
    return [PROMPT.sub("", line) for line in text.splitlines()]


def problems(text):
    """The lines of an answer that make its results worthless."""
    return [line.strip() for line in lines_of(text) if PROBLEMS.search(line)]


def parse_value(text, name):
    """The number of the one line 'name = number' (as print and meas write it) in text.

    A meas line may go on after the number (from= ... to= ...). A missing line, a second
    one, or a value that is not one finite number is an error.
    """
    found = [line for line in lines_of(text) if re.match(rf"\s*{re.escape(name)}\s*=", line, re.I)]
    if not found:
        raise SpiceError(f"ngspice printed no line '{name} = number'")
    if len(found) > 1:
        raise SpiceError(f"ngspice printed '{name} = ...' {len(found)} times: {found[:2]}")
    match = re.match(rf"\s*{re.escape(name)}\s*=\s*(\S*)(.*)$", found[0], re.I)
    word, rest = match[1], match[2]
    if not re.fullmatch(NUMBER, word) or rest and not rest[0].isspace():
        raise SpiceError(f"garbled ngspice line for {name}: {found[0].strip()!r}")
    value = float(word)
    if not math.isfinite(value):
        raise SpiceError(f"ngspice gave {name} = {word}, not a finite number")
    return value


def parse_temperature(text):
    """The temperature in C of the one analysis that text reports ('Doing analysis at TEMP = ...')."""
    found = re.findall(rf"Doing analysis at TEMP = ({NUMBER})", text)
    if len(found) != 1:
        raise SpiceError(f"expected one analysis and its temperature, found {len(found)}")
    return float(found[0])


class Session:
    """ngspice -p on one deck; run(commands) returns what they printed.

    Stops only by close(), or when ngspice ends by itself (an error then). The sign-off
    tool bounds the whole bench's time; nothing here waits on a clock.
    """

    def __init__(self, deck, log):
        for tool in ("ngspice", "stdbuf"):
            if not shutil.which(tool):
                raise SpiceError(f"{tool} is not on the PATH")
        self.log = open(log, "w")
        self.count = 0
        # stdbuf -oL: ngspice's output reaches the pipe a line at a time, tokens included.
        self.process = subprocess.Popen(["stdbuf", "-oL", "ngspice", "-p", str(deck)], cwd=deck.parent,
                                        stdin=subprocess.PIPE, stdout=subprocess.PIPE, stderr=subprocess.STDOUT,
                                        text=True, bufsize=1)
        # one thread (the machine is shared); ten digits in what print writes
        self.loaded = self.run("set num_threads=1", "set numdgt=10")

    def run(self, *commands):
        """Send commands, then read the answer up to this batch's token. Fails on any problem line."""
        self.count += 1
        token = f"@@end_of_batch_{self.count}@@"
        try:
            for command in (*commands, f"echo {token}"):
                self.log.write(f"<<< {command}\n")
                self.process.stdin.write(command + "\n")
            self.process.stdin.flush()
        except BrokenPipeError:
            raise SpiceError(f"ngspice had ended before batch {self.count}; see {self.log.name}") from None
        answer = []
        while (line := self.process.stdout.readline()) and line.strip() != token:
            self.log.write(line)
            answer.append(line)
        self.log.flush()
        if not line:
            raise SpiceError(f"ngspice ended (exit code {self.process.wait()}) before answering batch {self.count}; "
                             f"see {self.log.name}")
        text = "".join(answer)
        if found := problems(text):
            raise SpiceError(f"ngspice: {found[0]}; see {self.log.name}")
        return text

    def close(self):
        if self.process.poll() is None:
            try:
                self.process.stdin.write("quit\n")
                self.process.stdin.close()
            except BrokenPipeError:
                pass
            rest = self.process.stdout.read()
            self.log.write(rest)
            self.process.wait()
        self.log.close()

    def __enter__(self):
        return self

    def __exit__(self, *exception):
        self.close()
