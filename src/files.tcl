# File writing
namespace eval qg {}

# Write through a temporary file so that a failed run leaves the old file in place; the process id
# keeps two writers of one path apart
proc qg::write_file {text path} {
    if {[file isdirectory $path]} {
        error "quellgen: $path is a folder, not a file to write"
    }
    set temporary $path.[pid].tmp
    set handle [open $temporary w]
    puts -nonewline $handle $text
    close $handle
    file rename -force $temporary $path
}

# The Python that runs the project's scripts: PYTHON_EXE, which has the klayout module, else python3
proc qg::python {} {
    if {[info exists ::env(PYTHON_EXE)] && $::env(PYTHON_EXE) ne ""} {
        return $::env(PYTHON_EXE)
    }
    return python3
}

proc qg::read_file {path} {
    set handle [open $path]
    set text [read $handle]
    close $handle
    return $text
}
