#!/usr/bin/env bash
# Fixture of tests/harness/t_run_keys.sh: a test that fails, named as the passing one in ../a.
echo "b/t_same: fails"
exit 1
