# Result cache

package require sha256

namespace eval cache {
    variable folder ""
    variable file_hashes [dict create]
    variable version ""
}

# Return the cache folder, build/cache unless set
proc cache::folder {} {
    variable folder
    if {$folder eq ""} {
        return [lucidring::path build cache]
    }
    return $folder
}

# Hash a file once per process, remembered by path, size and time
proc cache::file_hash {path} {
    variable file_hashes
    if {![file readable $path]} {
        error "cache: cannot read included file $path"
    }
    set stamp [list [file size $path] [file mtime $path]]
    if {[dict exists $file_hashes $path] && [lindex [dict get $file_hashes $path] 0] eq $stamp} {
        return [lindex [dict get $file_hashes $path] 1]
    }

    # Use sha256sum, because the pure Tcl digest takes seconds on the model files
    set hash [lindex [exec sha256sum $path] 0]
    dict set file_hashes $path [list $stamp $hash]
    return $hash
}

# Return the ngspice version line
proc cache::ngspice_version {} {
    variable version
    if {$version eq ""} {
        if {[catch {exec ngspice --version} output]} {
            if {![regexp {ngspice-\d+} $output]} {
                error "cache: ngspice is not available: $output"
            }
        }
        if {![regexp {ngspice-[0-9A-Za-z.+-]+} $output version]} {
            error "cache: cannot read the ngspice version from: $output"
        }
    }
    return $version
}

# Key a deck by its text, every included file and the ngspice version
proc cache::key {text} {
    set parts [list [sha2::sha256 -hex $text] [ngspice_version]]
    foreach path [deck::includes $text] {
        lappend parts [file_hash $path]
    }
    return [sha2::sha256 -hex [join $parts \n]]
}

# Return the path of an entry
proc cache::entry {key} {
    return [file join [folder] [string range $key 0 1] $key]
}

# Return the digest of an entry's body, which covers its key and its results
proc cache::body_digest {key results} {
    return [sha2::sha256 -hex "$key\n$results"]
}

# Look up an entry; an empty string is a miss. An entry of the older format, which carried no
# digest of its body, is a miss too, so its job runs again and overwrites it.
proc cache::get {key} {
    set path [entry $key]
    if {![file exists $path]} {
        return ""
    }
    set handle [open $path r]
    set text [read $handle]
    close $handle
    set lines [split [string trimright $text \n] \n]
    if {[lindex $lines 0] eq "lucidring-cache 1 $key"} {
        return ""
    }
    if {[llength $lines] != 4 || [lindex $lines 0] ne "lucidring-cache 2 $key" || [lindex $lines 3] ne "end"} {
        error "cache: entry $path is damaged; remove it to rerun the job"
    }
    set results [lindex $lines 1]
    if {[lindex $lines 2] ne "sha256 [body_digest $key $results]"} {
        error "cache: entry $path does not match its own digest; remove it to rerun the job"
    }
    if {[catch {dict size $results}]} {
        error "cache: entry $path is damaged; remove it to rerun the job"
    }
    return $results
}

# Store an entry under a temporary name and rename it into place
proc cache::put {key results} {
    set path [entry $key]
    file mkdir [file dirname $path]
    set temporary $path.[pid].tmp
    set body [list {*}$results]
    set handle [open $temporary w]
    puts $handle "lucidring-cache 2 $key"
    puts $handle $body
    puts $handle "sha256 [body_digest $key $body]"
    puts $handle end
    close $handle
    file rename -force $temporary $path
}
