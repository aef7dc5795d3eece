# Runs the script named by PANTILE_RUN inside Magic and exits 1 on an uncaught error, which
# Magic itself would report and then leave with status 0
if {![info exists env(PANTILE_RUN)] || ![file isfile $env(PANTILE_RUN)]} {
    puts stderr "magic_run: PANTILE_RUN names no script"
    exit 1
}
if {[catch {source $env(PANTILE_RUN)} message]} {
    puts stderr "magic_run: $env(PANTILE_RUN): $message"
    exit 1
}
exit 0
