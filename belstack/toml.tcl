namespace eval ::belstack::toml {}

# the forms that the specification's files use: top-level keys, [table], [[array]],
# key = value with strings, numbers, booleans, flat arrays and inline tables;
# any other line is refused, so that a damaged file never reads as a shorter one
proc ::belstack::toml::read {path} {
    if {[catch {open $path} f]} {
        error "cannot read $path"
    }
    set lines [split [::read $f] \n]
    close $f
    set top {}
    set entries {}
    set current ""
    set number 0
    foreach line $lines {
        incr number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {[regexp {^\[\[([A-Za-z_][A-Za-z_0-9.]*)\]\]$} $line -> name] ||
            [regexp {^\[([A-Za-z_][A-Za-z_0-9.]*)\]$} $line -> name]} {
            if {$current ne ""} { lappend entries $current $entry }
            set current $name
            set entry {}
            continue
        }
        if {![regexp {^([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(.+)$} $line -> key text]} {
            error "$path:$number: unreadable line: $line"
        }
        set value [value $text "$path:$number"]
        set scope [expr {$current eq "" ? "top" : "entry"}]
        if {[dict exists [set $scope] $key]} {
            error "$path:$number: $key is given twice"
        }
        dict set $scope $key $value
    }
    if {$current ne ""} { lappend entries $current $entry }
    dict create top $top entries $entries
}

# every entry of [[name]] or [name], in order, as a list of dicts
proc ::belstack::toml::tables {document name} {
    set found {}
    foreach {table entry} [dict get $document entries] {
        if {$table eq $name} { lappend found $entry }
    }
    return $found
}

proc ::belstack::toml::value {text where} {
    set text [string trim $text]
    if {[regexp {^"([^"]*)"$} $text -> string]} { return $string }
    if {[::belstack::units::number $text]} { return $text }
    if {$text in {true false}} { return [expr {$text eq "true"}] }
    if {[regexp {^\[([^\[\]]*)\]$} $text -> items]} {
        set list {}
        foreach item [split $items ,] {
            if {[string trim $item] ne ""} { lappend list [value $item $where] }
        }
        return $list
    }
    if {[regexp {^\{([^{}]*)\}$} $text -> items]} {
        set table {}
        foreach item [split $items ,] {
            if {![regexp {^\s*([A-Za-z_][A-Za-z_0-9]*)\s*=\s*(.+?)\s*$} $item -> key inner]} {
                error "$where: unreadable inline table: $text"
            }
            dict set table $key [value $inner $where]
        }
        return $table
    }
    error "$where: unreadable value: $text"
}
