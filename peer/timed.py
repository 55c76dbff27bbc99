# CPU time of a command and its children

import resource
import subprocess
import sys
import time

if len(sys.argv) < 4:
    sys.exit('usage: timed.py TIME_FILE LOG_FILE COMMAND ...')
time_file, log_file, command = sys.argv[1], sys.argv[2], sys.argv[3:]

# Run the command, echoing its output into the log as it comes
started = time.monotonic()
with open(log_file, 'w') as log:
    child = subprocess.Popen(command, stdout=subprocess.PIPE, stderr=subprocess.STDOUT, text=True)
    for line in child.stdout:
        sys.stdout.write(line)
        sys.stdout.flush()
        log.write(line)
    status = child.wait()
wall = time.monotonic() - started
usage = resource.getrusage(resource.RUSAGE_CHILDREN)
if status != 0:
    sys.exit(f'timed.py: {command[0]} ended with status {status}')
with open(time_file, 'w') as channel:
    channel.write(f'cpu {usage.ru_utime + usage.ru_stime:.1f} wall {wall:.1f}\n')
