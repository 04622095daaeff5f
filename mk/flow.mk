# OpenROAD flow of trim_sar: the stock ORFS flow for ihp-sg13g2 at the slow and fast corners.
#   make flow          flow/run.sh: flow in build/flow (or $SIGNOFF_DIR), OpenSTA on the routed
#                      block; prints violations, setup_slack_ns and hold_slack_ns last
#   make flow-report   the same figures from the last run, running nothing
.PHONY: flow flow-report
flow:
	flow/run.sh

flow-report:
	flow/run.sh --report
