# The frame of a measurement script run as a bench's post (architecture.md, Bench environment):
# signoff runs it from the project's root with SIGNOFF_DIR set to the run's folder, and reads every
# stdout line "name = number" as a figure.
#
#     post::main {ac::figures $dir}
#
# evaluates the script with dir set to $SIGNOFF_DIR; the script returns a flat list of figure names
# and values, which are printed one a line. Any error (SIGNOFF_DIR unset, a missing or garbled file,
# a figure that can't be taken) prints one line "error: ..." and exits 1 with no figure printed.

namespace eval post {}

proc post::main {script} {
    global env
    if {[catch {
        if {![info exists env(SIGNOFF_DIR)]} {
            error "SIGNOFF_DIR is not set"
        }
        set figures [apply [list {dir} $script ::] $env(SIGNOFF_DIR)]
    } message]} {
        puts "error: [string map {"\n" "; "} $message]"
        exit 1
    }
    foreach {name value} $figures {
        puts [format "%s = %.6g" $name $value]
    }
    exit 0
}
