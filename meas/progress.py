import argparse
import re
import subprocess
import sys
import time
from pathlib import Path

PROGRAM = "meas.progress"
PROGRESS = re.compile(r"^\w+: \d+ of \d+ ns \(\d+ %\)$")


class Follower:
    """complete lines added to a log since a given time"""

    def __init__(self, path, since):
        self.path = Path(path)
        self.since = since
        self.key = None
        self.offset = 0
        self.partial = b""

    def lines(self):
        try:
            status = self.path.stat()
        except FileNotFoundError:
            return []

        # a log left by an earlier run stays until signoff empties the folder
        if status.st_mtime < self.since:
            return []
        key = (status.st_dev, status.st_ino)
        if key != self.key or status.st_size < self.offset:
            self.key, self.offset, self.partial = key, 0, b""

        with open(self.path, "rb") as handle:
            handle.seek(self.offset)
            data = handle.read()
        self.offset += len(data)
        *complete, self.partial = (self.partial + data).split(b"\n")
        return [line.decode(errors="replace").rstrip("\r") for line in complete]


def follow(command, log, every, out=sys.stdout):
    follower = Follower(log, time.time())
    try:
        process = subprocess.Popen(command)
    except OSError as error:
        print(f"{PROGRAM}: {command[0]}: {error.strerror or error}", file=sys.stderr)
        return 1

    shown = 0
    code = None
    while code is None:
        try:
            code = process.wait(timeout=every)
        except subprocess.TimeoutExpired:
            pass
        except KeyboardInterrupt:
            process.wait()
            raise
        for line in follower.lines():
            if PROGRESS.match(line):
                print(line, file=out, flush=True)
                shown += 1

    if shown == 0:
        print(f"{PROGRAM}: no progress lines in {log}", file=sys.stderr)
    return code if code >= 0 else 128 - code


def main(argv=None):
    parser = argparse.ArgumentParser(
        prog=PROGRAM, description="runs a command and prints the progress lines that its deck writes to a log")
    parser.add_argument("--log", required=True, type=Path, help="log that the deck's echo lines go to")
    parser.add_argument("--every", type=float, default=2.0, help="seconds between looks at the log")
    parser.add_argument("command", nargs=argparse.REMAINDER, help="-- and the command")
    args = parser.parse_args(argv)
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        parser.error("no command after --")
    if args.every <= 0:
        parser.error("--every must be positive")
    return follow(command, args.log, args.every)


if __name__ == "__main__":
    sys.exit(main())
