# a test input for cace/watch.py: silent while a process of its own (sleep)
# runs for SECONDS, then exits 0
import subprocess, sys
subprocess.run(["sleep", sys.argv[1]], check=True)
print("child: done", flush=True)
