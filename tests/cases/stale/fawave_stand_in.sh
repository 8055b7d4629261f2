#!/bin/sh
# Stands in for fawave in make-level tests of char: writes its arguments to fawave.args in the
# folder it runs in and changes no file.
echo "$@" >> fawave.args
