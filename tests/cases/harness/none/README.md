Fixture of tests/harness/t_run_keys.sh: a test folder that holds no test; tests/run.sh must fail on it.
