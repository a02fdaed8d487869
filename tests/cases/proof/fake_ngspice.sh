#!/bin/sh
# A stand-in for ngspice that tests/proof.rs puts in $NGSPICE, so that the proof of
# `tilesizer size tia` reads outputs that the test chose. It is no simulator: called as
# `ngspice -b deck.sp` in a run folder, it copies $FAKE_TRAN to tran_outputs for a tran deck
# (none when FAKE_TRAN is empty) and prints $FAKE_AC for an ac deck.
[ "$1" = "-b" ] || { echo "fake ngspice: called without -b" >&2; exit 2; }
title=$(head -n 1 "$2")
case "$title" in
  "* tran"*)
    [ -n "$FAKE_TRAN" ] && cp "$FAKE_TRAN" tran_outputs
    echo "recovery_ns = 10" ;;
  "* ac"*)
    printf '%b\n' "$FAKE_AC" ;;
  *)
    echo "fake ngspice: no fake for '$title'" >&2; exit 2 ;;
esac
