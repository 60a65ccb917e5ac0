#!/usr/bin/env bash
# khotile set-up
set -euo pipefail

packages=(tcl make patch rsync git python3 python3-numpy python3-sympy python3-pytest)
tools=(magic netgen klayout ngspice signoff)
pdk=${PDK_ROOT:-/opt/pdk}/ihp-sg13g2

# Install the Debian packages not there yet
sudo=""
if [ "$(id -u)" != 0 ]; then sudo=sudo; fi
wanted=()
for package in "${packages[@]}"; do
    dpkg -s "$package" > /dev/null 2>&1 || wanted+=("$package")
done
if [ ${#wanted[@]} -gt 0 ]; then
    echo "install: apt packages ${wanted[*]}"
    $sudo apt-get update -qq
    $sudo env DEBIAN_FRONTEND=noninteractive apt-get install -y -qq --no-install-recommends "${wanted[@]}" > /dev/null
else
    echo "install: apt packages ${packages[*]} are installed"
fi

# pytest beside KLayout's Python module, for the layout check
if python3 -c "import klayout.db" 2> /dev/null; then
    echo "install: found the klayout module of python3"
    if ! python3 -c "import pytest" 2> /dev/null; then
        echo "install: pytest for python3 from PyPI"
        python3 -m pip install --quiet --disable-pip-version-check pytest
    fi
else
    echo "install: python3 has no klayout module; the layout check needs it" >&2
    exit 1
fi

# Check the EDA tools and the kit
missing=0
for tool in "${tools[@]}"; do
    if command -v "$tool" > /dev/null; then
        echo "install: found $tool"
    else
        echo "install: $tool is missing; it must be on PATH" >&2
        missing=1
    fi
done
if [ -f "$pdk/libs.tech/magic/ihp-sg13g2.magicrc" ]; then
    echo "install: found IHP SG13G2 in $pdk"
else
    echo "install: IHP SG13G2 is missing; set PDK_ROOT to the folder that holds ihp-sg13g2" >&2
    missing=1
fi
exit $missing
