# Runs one layout script in Magic and exits non-zero when it fails.
# Usage: magic -dnull -noconsole -rcfile <kit magicrc> layout/run.tcl <script>

set script [lindex $argv end]
if {[catch {source $script} message]} {
    puts stderr "layout: $script: $message"
    exit 1
}
quit -noprompt
