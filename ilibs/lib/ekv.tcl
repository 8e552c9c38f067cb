# ------------------------------------------------------------------
# ekv.tcl  EKV charge-based relations shared by reduction and solver
# ------------------------------------------------------------------

namespace eval ilibs::ekv {
    variable boltzmann 1.380649e-23
    variable charge    1.602176634e-19
}

proc ilibs::ekv::ut {temp_c} {
    variable boltzmann
    variable charge
    return [expr {$boltzmann * ($temp_c + 273.15) / $charge}]
}

# Normalised charge at the source from the inversion coefficient, IC = q^2 + q
proc ilibs::ekv::q_of_ic {ic} {
    if {!($ic > 0)} {
        error "ilibs: inversion coefficient $ic is not positive"
    }
    # the product form keeps its precision at a very small IC
    return [expr {2.0 * $ic / (1.0 + sqrt(1.0 + 4.0 * $ic))}]
}

proc ilibs::ekv::ic_of_q {q} {
    return [expr {$q * $q + $q}]
}

# gm n UT / ID
proc ilibs::ekv::efficiency {ic} {
    return [expr {2.0 / (1.0 + sqrt(1.0 + 4.0 * $ic))}]
}

# (VGS - VT) / (n UT) at a given IC
proc ilibs::ekv::overdrive {ic} {
    set q [q_of_ic $ic]
    return [expr {2.0 * $q + log($q)}]
}

# IC at a given (VGS - VT) / (n UT), by Newton steps on 2q + ln q
proc ilibs::ekv::ic_of_overdrive {x} {
    set q [expr {$x > 1.0 ? $x / 2.0 : exp($x)}]
    for {set step 0} {$step < 60} {incr step} {
        set f [expr {2.0 * $q + log($q) - $x}]
        set next [expr {$q - $f / (2.0 + 1.0 / $q)}]
        if {$next <= 0} {
            set next [expr {$q / 10.0}]
        }
        if {abs($next - $q) <= 1e-14 * $q} {
            return [ic_of_q $next]
        }
        set q $next
    }
    error "ilibs: overdrive $x did not converge to an inversion coefficient"
}

# The 20 stored inversion coefficients, log-spaced from 0.01 to 30
proc ilibs::ekv::ic_grid {} {
    variable grid
    if {![info exists grid]} {
        set grid {}
        for {set k 0} {$k < 20} {incr k} {
            lappend grid [expr {0.01 * pow(3000.0, $k / 19.0)}]
        }
    }
    return $grid
}
