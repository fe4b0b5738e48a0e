#!/usr/bin/env bash
# Fixture of tests/harness/t_listed_miss.sh: a listed case that fails is recorded, and the test goes on.
source "$(dirname "$0")/../../../lib.sh"
listed_miss planted-fails test 1 -eq 2
ok "went on after the listed miss"
