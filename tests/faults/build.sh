#!/usr/bin/env bash
# Builds the given targets of a planted fault's copy in a folder of its own at the project's top
# level, the same depth as build/, so that ccache, with paths taken relative to the project, finds
# every file the patch leaves alone in the copy's build/ccache and compiles only what it touches.
# A copied build folder still names the original source tree in its CMake cache, so it is not reused.
# usage: tests/faults/build.sh FOLDER TARGET...
set -euo pipefail
cd "$(dirname "${BASH_SOURCE[0]}")/../.."

folder=$1
shift
case $folder in
  */* | "" | build) echo "build.sh: FOLDER must be one name at the top level, not '$folder'" >&2; exit 2 ;;
esac
command -v ccache > /dev/null || { echo "build.sh: ccache is missing" >&2; exit 1; }
export CCACHE_DIR=$PWD/build/ccache CCACHE_BASEDIR=$PWD CCACHE_NOHASHDIR=1 LANG=C LC_ALL=C LC_CTYPE=C LC_MESSAGES=C
rm -rf "$folder"
mkdir -p "$folder"
cmake -S . -B "$folder" -DCMAKE_BUILD_TYPE=Release -DCMAKE_CXX_COMPILER_LAUNCHER=ccache > "$folder/cmake.out"
ccache --zero-stats > /dev/null
cmake --build "$folder" --target "$@" -j "$(nproc)" > "$folder/build.out"
ccache --print-stats | awk -F'\t' '$1 == "direct_cache_hit" || $1 == "preprocessed_cache_hit" { hits += $2 }
  $1 == "cache_miss" { misses = $2 } END { printf "build.sh: %d compiles from the cache, %d compiled\n", hits, misses }'
