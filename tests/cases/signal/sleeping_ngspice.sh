#!/bin/sh
# Stands in for ngspice: answers -v as ngspice 45 does, and in place of a run writes its process
# id to $FAWAVE_TEST_PIDS and sleeps until it is ended.
if [ "$1" = "-v" ]; then
    echo "******"
    echo "** ngspice-45 : Circuit level simulation program"
    exit 0
fi
echo $$ >> "$FAWAVE_TEST_PIDS"
exec sleep 600
