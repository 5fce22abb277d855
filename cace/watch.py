"""Run a command with its output appended to a log, and stop it when it has
stopped working: no process of its own (no ngspice, no xschem) and not one
byte more in the log for --idle seconds. Its threads' stacks are asked for
with SIGUSR1 first (cace/run.py writes them to the log), then it is killed and
started again, at most --tries times in all. The exit status is the command's,
or 124 when every try stopped working.

    python cace/watch.py --idle 300 --tries 2 --log build/cace/cace.log -- CMD ARGS

A command that keeps running and writing is never stopped here: how long a
working run takes depends on the machine's load, so no limit is put on it."""

import argparse
import os
import signal
import subprocess
import sys
import time

POLL = 0.2


def fail(message):
    print(f"watch: {message}", file=sys.stderr)
    sys.exit(2)


def positive(kind):
    def parse(text):
        try:
            value = kind(text)
        except ValueError:
            raise argparse.ArgumentTypeError(f"'{text}' is not a number")
        if value <= 0:
            raise argparse.ArgumentTypeError(f"'{text}' is not above 0")
        return value

    return parse


def working_children(root):
    """The live processes below ROOT (not ROOT itself), zombies left out."""
    children = {}
    for name in os.listdir("/proc"):
        if not name.isdigit():
            continue
        try:
            with open(f"/proc/{name}/stat") as f:
                stat = f.read()
        except OSError:
            continue
        # the command name is in parentheses and may hold spaces
        state, ppid = stat[stat.rindex(")") + 2 :].split()[:2]
        children.setdefault(int(ppid), []).append((int(name), state))
    found, todo = [], [root]
    while todo:
        for child, state in children.get(todo.pop(), []):
            todo.append(child)
            if state != "Z":
                found.append(child)
    return found


def size(path):
    try:
        return os.stat(path).st_size
    except OSError:
        return -1


def once(command, log, idle):
    """Run COMMAND once; its exit status, or None when it stopped working."""
    try:
        out = open(log, "ab")
    except OSError as error:
        fail(f"cannot write {log}: {error.strerror}")
    with out:
        try:
            process = subprocess.Popen(command, stdout=out, stderr=subprocess.STDOUT, stdin=subprocess.DEVNULL)
        except OSError as error:
            fail(f"cannot run {command[0]}: {error.strerror}")
    last_size, last_change = size(log), time.monotonic()
    while process.poll() is None:
        time.sleep(POLL)
        now, current = time.monotonic(), size(log)
        if current != last_size or working_children(process.pid):
            last_size, last_change = current, now
        elif now - last_change >= idle:
            process.send_signal(signal.SIGUSR1)
            time.sleep(2)
            process.kill()
            process.wait()
            return None
    return process.returncode


def main():
    parser = argparse.ArgumentParser(prog="watch", description=__doc__.split("\n\n")[0])
    parser.add_argument("--idle", type=positive(float), required=True, help="seconds with no process and no output")
    parser.add_argument("--tries", type=positive(int), default=1, help="runs in all before giving up")
    parser.add_argument("--log", required=True, help="log the command's output is appended to")
    parser.add_argument("command", nargs=argparse.REMAINDER)
    args = parser.parse_args()
    command = args.command[1:] if args.command[:1] == ["--"] else args.command
    if not command:
        fail("no command to run")
    for attempt in range(1, args.tries + 1):
        status = once(command, args.log, args.idle)
        if status is not None:
            return status
        message = (
            f"watch: try {attempt} of {args.tries}: {command[0]} ran no process and wrote nothing "
            f"for {args.idle:g} s; it was killed (its threads' stacks, where it wrote them, are above)"
        )
        with open(args.log, "a") as out:
            out.write(message + "\n")
        print(message, file=sys.stderr)
    return 124


if __name__ == "__main__":
    sys.exit(main())
