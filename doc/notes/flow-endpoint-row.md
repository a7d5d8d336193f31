# Flow slack parser read a short endpoint row

What failed: flow::slacks (scripts/flow_meas.tcl) took the last number of each endpoint row of OpenSTA's
`report_checks -format end` table as the slack. Its first pattern made the cell name in parentheses optional, so
a row that had lost its arrival column still matched with the cell name as the required time, and a garbled
table gave a slack with no error. The test case "row without its arrival time" in tests/meas/flow.tcl passed
through.

Cause: every row of that table has a pin and a parenthesised cell or port direction ("(output)"), so the
optional group only widened what matched.

Fix: the pattern requires the parenthesised group and three number columns, and the required and arrival times
are read as numbers too. The case now fails as it must, and so does a garbled required time.
