# a test input for cace/watch.py: exits with STATUS at once
import sys
print("status: exiting", flush=True)
sys.exit(int(sys.argv[1]))
