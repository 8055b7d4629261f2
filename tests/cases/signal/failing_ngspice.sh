#!/bin/sh
# Stands in for ngspice: answers -v as ngspice 45 does, and fails every run at once.
if [ "$1" = "-v" ]; then
    echo "** ngspice-45 : Circuit level simulation program"
    exit 0
fi
echo "Error: stand-in for a failing run"
exit 1
