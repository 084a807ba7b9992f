#!/bin/sh
# Logic bench and reset test of vouchop_cal in Icarus, figures on stdout

root=$(cd "$(dirname "$0")/../.." && pwd)
out=${SIGNOFF_DIR:-$root/build/logic}
model=${LOGIC_MODEL:-$root/rtl/vouchop_model.sv}
status=0

fail() {
    echo "logic_bench: $*" >&2
    status=1
}

# Tools and sources
for tool in iverilog vvp; do
    command -v $tool >/dev/null 2>&1 || { echo "logic_bench: $tool is not on PATH" >&2; exit 1; }
done
for source in "$root/rtl/vouchop_cal.sv" "$model"; do
    test -f "$source" || { echo "logic_bench: $source does not exist" >&2; exit 1; }
done
mkdir -p "$out" || exit 1

# One testbench: compile, run, and insist on its figure line
# The testbench goes first on the command line, so that its timescale reaches the files after it.
run() {
    name=$1
    figure=$2
    shift 2
    rm -f "$out/$name.vvp" "$out/$name.log"
    if ! iverilog -g2012 -Wall -o "$out/$name.vvp" "$@" > "$out/$name.compile.log" 2>&1; then
        cat "$out/$name.compile.log" >&2
        fail "$name does not compile"
        return
    fi
    vvp -n "$out/$name.vvp" > "$out/$name.log" 2>&1
    code=$?
    cat "$out/$name.log"
    test $code -eq 0 || fail "$name stopped with exit status $code"
    count=$(grep -cE "^$figure = [0-9]+\$" "$out/$name.log")
    test "$count" -eq 1 || fail "$name printed $count lines of $figure, expected one"
}

run vouchop_logic_tb failures \
    "$root/rtl/tb/vouchop_logic_tb.sv" "$root/rtl/vouchop_cal.sv" "$model"
run vouchop_reset_tb unknown_outputs \
    "$root/rtl/tb/vouchop_reset_tb.sv" "$root/rtl/vouchop_cal.sv"

exit $status
