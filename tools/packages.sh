#!/usr/bin/env bash
set -euo pipefail

# PACKAGES OF THE BUILD AND THE PLANTED-FAULT CHECKS
packages=(
  cmake g++ make ccache
  libeigen3-dev libgtest-dev zlib1g-dev libssl-dev libcli11-dev nlohmann-json3-dev
  patch gawk python3 python3-numpy
)

missing=()
for package in "${packages[@]}"; do
  status=$(dpkg-query -W -f '${db:Status-Status}' "$package" 2> /dev/null || true)
  [ "$status" = installed ] || missing+=("$package")
done
[ ${#missing[@]} -eq 0 ] && exit 0

echo "packages.sh: installing ${missing[*]}"
if [ "$(id -u)" -ne 0 ]; then
  echo "packages.sh: not root; run as root: apt-get install ${missing[*]}" >&2
  exit 1
fi
export DEBIAN_FRONTEND=noninteractive
apt-get update -qq
apt-get install -y -qq --no-install-recommends "${missing[@]}" > /dev/null
