test other-pass "two is two" -body {
    expr {2}
} -result 2
