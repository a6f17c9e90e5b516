package require Tcl 8.6

namespace eval text {}

# whole file as text, or an error naming what was missing
proc text::read {path what} {
    if {![file isfile $path]} {
        error "$what not found: $path"
    }
    set channel [open $path r]
    set content [::read $channel]
    close $channel
    return $content
}
