#!/usr/bin/env bash
# kaycapsigma tool set-up
set -euo pipefail

# Find the tools that Debian packages provide and that are missing
missing=()
for tool in make patch python3 ngspice xschem magic iverilog verilator yosys; do
  command -v "$tool" >/dev/null 2>&1 || missing+=("$tool")
done
python3 -c "import numpy" >/dev/null 2>&1 || missing+=(python3-numpy)

# Install them, as root or through sudo
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: installing ${missing[*]}"
  if [ "$(id -u)" -eq 0 ]; then
    as_root=()
  elif command -v sudo >/dev/null 2>&1; then
    as_root=(sudo)
  else
    echo "setup: ${missing[*]} missing, and neither root nor sudo can install them"
    exit 1
  fi
  "${as_root[@]}" apt-get update -qq
  "${as_root[@]}" env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}"
fi

# Check that the installs served
for tool in make patch python3 ngspice xschem magic iverilog verilator yosys; do
  command -v "$tool" >/dev/null 2>&1 || { echo "setup: $tool is still missing"; exit 1; }
done
python3 -c "import numpy" >/dev/null 2>&1 || { echo "setup: python3 cannot import numpy"; exit 1; }

# Check what no package provides
command -v signoff >/dev/null 2>&1 || { echo "setup: the sign-off tool signoff is not installed"; exit 1; }
for tool in openroad sta; do
  command -v "$tool" >/dev/null 2>&1 || { echo "setup: OpenROAD ($tool) is not installed"; exit 1; }
done
[ -n "${FLOW_HOME:-}" ] && [ -f "$FLOW_HOME/Makefile" ] || { echo "setup: FLOW_HOME holds no OpenROAD flow Makefile"; exit 1; }
[ -n "${PDK_ROOT:-}" ] && [ -d "$PDK_ROOT/sky130A" ] || { echo "setup: PDK_ROOT holds no sky130A"; exit 1; }

# Give xschem a folder of its own under HOME
mkdir -p "$HOME/.xschem"
echo "setup: make, patch, python3 with numpy, ngspice, xschem, magic, iverilog, verilator, yosys, openroad, the flow, signoff and the PDK are in place"
