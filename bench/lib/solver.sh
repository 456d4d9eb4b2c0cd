# Solver settings of the transients that run the slice deck or the bench clocks: the lane, the slice
# run of the tables and the serialiser benches. Sourced by bash. solver_settings reads them from the
# environment for a trial (make convergence), refuses a value out of its form or range, and sets
# solver_step (the step ceiling for tran), solver_options (the .options line) and solver_about.
#   MAX_STEP  step ceiling, as 2p       METHOD  gear or trap       TRTOL  truncation-error factor
#   RELTOL, VNTOL (V) and ABSTOL (A)    Newton's tolerances

# NAME VALUE LOW HIGH: a plain decimal or exponent number within LOW and HIGH
solver_number() {
    [[ $2 =~ ^[0-9]+(\.[0-9]+)?([eE][-+]?[0-9]+)?$ ]] &&
        awk -v v="$2" -v low="$3" -v high="$4" 'BEGIN { exit !(v + 0 >= low && v + 0 <= high) }' ||
        { echo "solver: $1 '$2' is not a number from $3 to $4" >&2; return 1; }
}

solver_settings() {
    # Trapezoidal at a 2 ps ceiling with loose Newton tolerances: against the same runs at 1 ps and the
    # default tolerances the lane's eye at ss moved by 0.36 mV and no cell of the slice run's edge
    # table by more than 0.04 ps, at 31.3 points a UI and 3.24 iterations a point. Gear at 2 ps lost
    # 1.19 mV of eye, and trapezoidal at 2.5 ps 0.51 mV (design failures, Solver settings of the lane
    # and the slice run). The charge tolerance stays at the scale of a 0.15 fF net, because at the
    # default of 1e-14 C the truncation check passed every step and at ff and -40 C a step never
    # converged (design failures, Lane).
    solver_step=${MAX_STEP-2p}
    local method=${METHOD-trap} trtol=${TRTOL-7} reltol=${RELTOL-1e-2} vntol=${VNTOL-1e-4} abstol=${ABSTOL-1e-10}

    [[ $solver_step =~ ^[0-9]+(\.[0-9]+)?p$ ]] || { echo "solver: MAX_STEP '$solver_step' is not a time in ps (2p)" >&2; return 1; }
    solver_number MAX_STEP "${solver_step%p}" 0.1 10 || return 1
    case $method in gear|trap) ;; *) echo "solver: METHOD must be gear or trap, not '$method'" >&2; return 1 ;; esac
    solver_number TRTOL "$trtol" 1 100 || return 1
    solver_number RELTOL "$reltol" 1e-5 1e-2 || return 1
    solver_number VNTOL "$vntol" 1e-9 1e-3 || return 1
    solver_number ABSTOL "$abstol" 1e-15 1e-9 || return 1

    solver_options=".options method=$method chgtol=1e-16 trtol=$trtol reltol=$reltol vntol=$vntol abstol=$abstol"
    solver_about="$method, ceiling $solver_step, trtol $trtol, reltol $reltol, vntol $vntol, abstol $abstol, chgtol 1e-16"
}
