#!/bin/sh
# Stand-in simulator that prints the environment it was started with
echo "threads = ${OMP_NUM_THREADS:-0}"
if [ "$PDK" = "ihp-sg13g2" ]; then echo "kit_set = 1"; else echo "kit_set = 0"; fi
