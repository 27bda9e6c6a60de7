#!/bin/sh
# usage: crossed/run.sh BENCH CORNER [BENCH CORNER ...]
# Runs each pair once, two at a time, without mismatch samples, each in its own folder under build/crossed.
set -e
cd "$(dirname "$0")/.."

while [ $# -ge 2 ]; do
    printf '%s %s\n' "$1" "$2"
    shift 2
done | xargs -P 2 -n 2 sh -c '
    out=build/crossed/$0/$1
    mkdir -p "$out"
    signoff sim crossed/crossed.toml "$0" --corner "$1" --samples 0 -j 1 --out "$out" > "$out.txt" 2>&1
    echo "$0 $1 exit $?"
'
