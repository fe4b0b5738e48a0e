# flow/verdict.mk -- the rule every check that writes a verdict file runs under (included by
# the top Makefile; tests/harness/t_verdicts_own_run.sh includes it on its own).
# A check's verdict file ($@) is its own run's: removed before the run, kept only when the
# check exits 0 (clean) or 1 (its verdict: violations found) having written it; any other
# exit (a crash, a stop, a tool that could not run) removes it and stops make, so that no
# reader ever takes an earlier run's verdict for this one's. $(call VERDICT,command)
VERDICT = rm -f $@; $(1); rc=$$?; if [ $$rc -gt 1 ] || [ ! -s $@ ]; then rm -f $@; \
  echo "make: $(notdir $@): the check did not finish (exit $$rc): no verdict" >&2; exit 1; fi
