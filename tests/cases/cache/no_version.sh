#!/bin/sh
# stands in for an ngspice whose -v prints no version line
echo "******"
echo "** Circuit level simulation program"
echo "******"
