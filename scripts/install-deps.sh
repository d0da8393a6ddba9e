#!/usr/bin/env bash
# Debian packages that the build, the tests and the plots use
set -euo pipefail
packages=(cmake g++ make patch libtomlplusplus-dev libcli11-dev nlohmann-json3-dev libgtest-dev libeigen3-dev
          libssl-dev zlib1g-dev gnuplot-nox)
missing=()
for package in "${packages[@]}"; do
    dpkg -s "$package" > /dev/null 2>&1 || missing+=("$package")
done
if [ ${#missing[@]} -gt 0 ]; then
    sudo=""
    [ "$(id -u)" -eq 0 ] || sudo="sudo"
    $sudo apt-get update -qq
    DEBIAN_FRONTEND=noninteractive $sudo apt-get install -y -qq "${missing[@]}" > /dev/null
fi
for tool in ngspice signoff; do
    command -v "$tool" > /dev/null || { echo "install-deps: $tool is not on PATH; the project needs it" >&2; exit 1; }
done
