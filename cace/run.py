"""Run cace's command line with every thread's stack written to stderr on
SIGUSR1 (what cace/watch.py sends before it kills a run) and on SIGTERM, so
that a run that stops returning shows where each of cace's threads waits."""

import faulthandler
import signal
import sys

faulthandler.register(signal.SIGTERM, all_threads=True, chain=True)
faulthandler.register(signal.SIGUSR1, all_threads=True, chain=False)

from cace.cace_cli import cli  # noqa: E402

sys.argv[0] = "cace"
cli()
