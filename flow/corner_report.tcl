# WORST SLACK BY CORNER
# The stock report gives the worst slack over every corner together. Here each check is
# reported at one corner alone, the worst path of each path group, for the bench to read.
set corner_file $::env(REPORTS_DIR)/6_corners.rpt
close [open $corner_file w]

foreach corner {slow fast typ} {
    foreach {check delay} {setup max hold min} {
        set out [open $corner_file a]
        puts $out "\n==== corner $corner $check"
        close $out
        report_checks -path_delay $delay -scenes $corner -format slack_only -digits 4 >> $corner_file
    }
}
