# Negated supply current in a wrdata list

The loop figures need the supply current as a positive number, and the first attempt wrote `-i(vsupply)` straight into the wrdata list, after `i(vsupply)`. This was run in a small RC format check deck in ngspice 45 with no model header, so no corner applies.

ngspice read `i(vsupply) -i(vsupply)` as a single difference. The file held one column of zeros where two were expected, and the header named that vector with a space in it, so every data row was one value short of the header. read_wrdata rejects such a file.

The fix is to write `i(vsupply)` as it is and let analyse_loop negate it (its current_sign defaults to -1, because an ngspice source's current flows into its plus terminal). A vector that must be computed is first given a name with `let`, and that name is written.
