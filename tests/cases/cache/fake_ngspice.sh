#!/bin/sh
# stands in for ngspice in the cache key tests; it answers -v only
[ "$1" = "-v" ] || exit 1
echo "******"
echo "** ngspice-99 : Circuit level simulation program"
echo "** Compiled with KLU Direct Linear Solver"
echo "******"
