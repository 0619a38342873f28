#!/usr/bin/env bash
set -euo pipefail
cd "$(dirname "$0")/.."
config=signoff/compare/vga_bypass_switch.toml
drain_source=${DRAIN_SOURCE:-0}

${PYTHON_EXE:-python3} layout/vga_core.py
signoff run "$config" --only drc,lvs,pex
signoff extract "$config" vga_bypass_switch
mkdir -p build/merged
python3 layout/merge_fingers.py build/extracted/vga_bypass_switch.spice build/merged/vga_bypass_switch.spice

for corner in typical slow_cold slow_hot fast_cold fast_hot; do
  for description in schematic magic merged; do
    case $description in
      schematic) options=(--schematic --at "drain_source=$drain_source") ;;
      magic) options=() ;;
      merged) options=(-D extracted=build/merged/vga_bypass_switch.spice) ;;
    esac
    start=$(date +%s.%N)
    result=$(signoff sim "${options[@]}" "$config" switch --corner "$corner" | sed -n 1p)
    echo "$description $result seconds=$(echo "$(date +%s.%N) - $start" | bc)"
  done
done
