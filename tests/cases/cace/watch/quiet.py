# a test input for cace/watch.py: silent and alone for SECONDS, then exits 0
import sys, time
time.sleep(float(sys.argv[1]))
print("quiet: done", flush=True)
