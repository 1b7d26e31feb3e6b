#!/bin/sh
# ------------------------------------------------------------------------------
# run_case.sh   one class-C attempt at one case
# ------------------------------------------------------------------------------
# Usage: run_case.sh ATTEMPT CORNER [VDD]. The signoff output goes to
# build/attempts/ATTEMPT_CORNER[_VDD].log, failures included.

attempt=$1
corner=$2
supply=$3
name=${attempt}_${corner}
at=""
if [ -n "$supply" ]; then
    name=${name}_${supply}
    at="--at vdd=$supply"
fi
mkdir -p build/attempts
signoff sim benches/attempts/attempts.toml "attempt_$attempt" --corner "$corner" $at \
    --out "build/attempts/$name" > "build/attempts/$name.log" 2>&1
echo "exit $?" >> "build/attempts/$name.log"
