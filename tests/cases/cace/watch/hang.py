# a test input for cace/watch.py: writes one line, then waits for ever with
# no process of its own, as cace did; it answers SIGUSR1 with its stack
import faulthandler, signal, sys, time
faulthandler.register(signal.SIGUSR1, all_threads=True)
print("hang: started", flush=True)
while True:
    time.sleep(1)
