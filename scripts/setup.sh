#!/usr/bin/env bash
# Installs the packages the build and plots use, and names any tool that is missing
set -euo pipefail
cd "$(dirname "$0")/.."

# Debian packages: compilers and FFTW's headers for the C++ tools, make and pkg-config
packages=(cmake g++ make pkg-config libfftw3-dev)
missing=()
for package in "${packages[@]}"; do
  dpkg-query -W -f='${Status}' "$package" 2>/dev/null | grep -q "install ok installed" || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
  echo "setup: installing ${missing[*]}"
  if [ "$(id -u)" -eq 0 ]; then sudo=""; else sudo="sudo"; fi
  $sudo apt-get update -qq
  $sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq "${missing[@]}" > /dev/null
fi

# Python packages, into the python3 that runs the scripts
python=${PYTHON:-python3}
if ! "$python" -c "import matplotlib, numpy, klayout.db" 2> /dev/null; then
  echo "setup: installing the Python packages of requirements.txt into $("$python" -c 'import sys; print(sys.executable)')"
  "$python" -m pip install -q --disable-pip-version-check -r requirements.txt
fi

# tools that come with the machine and cannot be installed from packages here
absent=()
for tool in ngspice verilator iverilog vvp magic signoff; do
  command -v "$tool" > /dev/null || absent+=("$tool")
done
if command -v ngspice > /dev/null; then
  version=$(ngspice -v 2>&1 | sed -n 's/.*ngspice-\([0-9]*\).*/\1/p' | head -n 1)
  [ "${version:-0}" -ge 45 ] || absent+=("ngspice 45 or newer (found ${version:-no version})")
  shim=""
  for folder in /usr/local/share/ngspice/scripts/src /usr/share/ngspice/scripts/src; do
    [ -f "$folder/verilator_shim.cpp" ] && shim=$folder
  done
  [ -n "$shim" ] || absent+=("ngspice's d_cosim shim (scripts/src/verilator_shim.cpp)")
fi
if [ -z "${PDK_ROOT:-}" ] || [ ! -f "$PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice" ]; then
  absent+=("the SKY130 PDK under \$PDK_ROOT (sky130A/libs.tech/combined/sky130.lib.spice)")
fi
if [ ${#absent[@]} -gt 0 ]; then
  for tool in "${absent[@]}"; do echo "setup: missing: $tool"; done
  exit 1
fi
echo "setup: every package and tool is in place"
