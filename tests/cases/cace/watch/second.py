# a test input for cace/watch.py: hangs on its first run (it leaves MARKER),
# exits 0 on the next
import os, sys, time
if not os.path.exists(sys.argv[1]):
    open(sys.argv[1], "w").close()
    print("second: first run, hanging", flush=True)
    while True:
        time.sleep(1)
print("second: done", flush=True)
