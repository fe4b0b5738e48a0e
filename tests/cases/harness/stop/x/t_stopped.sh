#!/usr/bin/env bash
# Fixture of tests/harness/t_run_keys.sh: a test stopped by a signal before it ends.
echo "x/t_stopped: stopped"
kill -KILL $$
