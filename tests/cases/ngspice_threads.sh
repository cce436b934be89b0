#!/bin/sh
# Prints "METRIC threads N": the thread count of the ngspice process that runs this script through its
# `shell` command (the nearest ancestor named ngspice). Read by tests/test_runner.py.
p=$$
while [ "$p" -gt 1 ]; do
  if [ "$(cat /proc/$p/comm)" = ngspice ]; then
    echo "METRIC threads $(awk '/^Threads:/ {print $2}' /proc/$p/status)"
    exit 0
  fi
  p=$(awk '/^PPid:/ {print $2}' /proc/$p/status)
done
echo "INVALID no ngspice ancestor"
