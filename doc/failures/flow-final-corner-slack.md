# Flow: the final report gives one slack for both corners

With CORNERS = slow fast, the flow's final stage times both corners in one session, and both its report (6_finish.rpt) and its metrics (6_report.json) give the worst setup and hold slack over the two together. Each printed path names its corner, so the worst setup path showed up at slow and the worst hold path at fast, but setup at fast and hold at slow appear nowhere. The earlier stages report the same way, and of the timing only the abstract (generate_abstract) is written per corner. We now hook flow/corners.tcl into the final stage (POST_FINAL_REPORT_TCL). It runs after the flow's own extraction and report, in the same session, and writes the worst slack of each check at each corner to 6_finish_corners.rpt. The flow bench reads that file and fails unless the lower of the two corners matches the final stage's own metric to 0.1 ps.
