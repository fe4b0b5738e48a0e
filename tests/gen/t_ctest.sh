#!/usr/bin/env bash
# The generator's C++ unit tests (Boost.Polygon check cases, netlist reader) under ctest.
source "$(dirname "$0")/../lib.sh"
ctest --test-dir "$BUILD/gen" --output-on-failure --no-tests=error || die "ctest failed (or found no test)"
