# a test input for cace/watch.py: a line every STEP seconds for SECONDS in all,
# then exits 0
import sys, time
step, total = float(sys.argv[1]), float(sys.argv[2])
end = time.monotonic() + total
while time.monotonic() < end:
    print("talk: working", flush=True)
    time.sleep(step)
print("talk: done", flush=True)
