namespace eval postlog {
    variable number {^[-+]?(?:[0-9]+\.?[0-9]*|\.[0-9]+)(?:[eE][-+]?[0-9]+)?$}
}

# Every line of a post log as a dict of name and value. Each line must read
# "name = number", and a name may appear once.
proc postlog::read {path} {
    variable number
    if {![file readable $path]} {
        error "no post log at $path"
    }
    set handle [open $path r]
    set lines [split [string trim [::read $handle]] \n]
    close $handle
    set figures [dict create]
    set count 0
    foreach line $lines {
        incr count
        if {![regexp {^\s*(\w+)\s*=\s*(\S+)\s*$} $line -> name value] || ![regexp $number $value]} {
            error "$path line $count: unreadable figure '$line'"
        }
        if {[dict exists $figures $name]} {
            error "$path line $count: $name is printed twice"
        }
        dict set figures $name $value
    }
    return $figures
}

# The commit recorded in a run folder's commit file
proc postlog::read_commit {path} {
    if {![file readable $path]} {
        error "no record of the commit at $path"
    }
    set handle [open $path r]
    set commit [string trim [::read $handle]]
    close $handle
    if {![regexp {^[0-9a-f]{7,40}(-dirty)?$} $commit]} {
        error "$path: '$commit' is not a commit"
    }
    return $commit
}

# Record the commit that a make-by-hand target's runs are made on
proc postlog::write_commit {folder} {
    file mkdir $folder
    set handle [open [file join $folder commit] w]
    puts $handle [exec git describe --always --dirty --abbrev=7]
    close $handle
}
