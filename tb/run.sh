#!/bin/sh
set -eu

case "$1" in
  ctrl) bench=tb/wadrail_trim_tb.sv ;;
  ctrlreset) bench=tb/wadrail_trim_reset_tb.sv ;;
  *) echo "run.sh: no bench named $1" >&2; exit 2 ;;
esac

iverilog -g2012 -I tb -o "$SIGNOFF_DIR/$1.vvp" rtl/wadrail_trim.sv "$bench"
vvp -n "$SIGNOFF_DIR/$1.vvp"
