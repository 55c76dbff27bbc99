# Measurement cache

package require sha256

namespace eval ::char::cache {}

# Give the key of a point: the SHA-256 of every text that decides it.
proc ::char::cache::key {parts} {
    set text ""
    foreach part $parts {
        append text [string length $part] : $part \n
    }
    return [::sha2::sha256 -hex $text]
}

# Give one SHA-256 over the contents of files. sha256sum reads them, since
# the model files and the simulator run to megabytes.
proc ::char::cache::files {paths} {
    foreach path $paths {
        if {![file readable $path]} {
            error "$path cannot be read for the cache key"
        }
    }
    set sums {}
    foreach line [split [exec sha256sum {*}$paths] \n] {
        lappend sums [lindex $line 0]
    }
    return [key $sums]
}

# Give the stored value of a key, or the empty string.
proc ::char::cache::get {folder key} {
    set path [file join $folder [string range $key 0 1] $key]
    if {![file exists $path]} {
        return ""
    }
    set channel [open $path r]
    set value [read $channel]
    close $channel
    return $value
}

# Store a value under its key. The file is renamed into place, so a run that
# stops midway never leaves half an entry.
proc ::char::cache::put {folder key value} {
    set path [file join $folder [string range $key 0 1] $key]
    file mkdir [file dirname $path]
    set channel [open $path.part w]
    puts -nonewline $channel $value
    close $channel
    file rename -force $path.part $path
}
