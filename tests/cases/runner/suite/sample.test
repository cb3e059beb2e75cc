test sample-pass "one is one" -body {
    expr {1}
} -result 1

test sample-fail "one is not two" -body {
    expr {1}
} -result 2
