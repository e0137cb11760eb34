#!/usr/bin/env python3
import os
import signal
import subprocess
import sys

# Runs the real ngspice to its end, then holds until it is killed. A signal sent after the hold line
# therefore reaches the sweep before it can end, however the two processes are scheduled. A command that does
# not relay the log learns of the hold through the FIFO named by NGSPICE_HOLD_FIFO, which gets the process id.
result = subprocess.run([os.environ["NGSPICE_REAL"], *sys.argv[1:]])
if result.returncode != 0:
    sys.exit(result.returncode)
print("progress held after the last length", flush=True)
if "NGSPICE_HOLD_FIFO" in os.environ:
    with open(os.environ["NGSPICE_HOLD_FIFO"], "w") as fifo:
        fifo.write(f"{os.getpid()}\n")
while True:
    signal.pause()
