# shared by the test files: run the tool's entry and keep its exit status and output
proc belstack {args} {
    set status [catch {exec -ignorestderr -- tclsh [file join $::root bin belstack] {*}$args 2>@1} output]
    list $status $output
}

proc fresh {name} {
    set folder [file join [::tcltest::temporaryDirectory] $name]
    file delete -force $folder
    file mkdir $folder
    return $folder
}

proc near {value expected tolerance} {
    expr {abs($value - $expected) <= $tolerance * abs($expected)}
}
