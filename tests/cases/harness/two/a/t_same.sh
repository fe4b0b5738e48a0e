#!/usr/bin/env bash
# Fixture of tests/harness/t_run_keys.sh: a test that passes, named as the failing one in ../b.
echo "a/t_same: passes"
exit 0
