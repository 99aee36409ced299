devices::begin DFFEPDCO_1 17
namespace import devices::cut devices::cuts devices::pad devices::column devices::upright_via devices::jumper

set top $template::height

# diffusion heights
set keeper_n {0.31 0.61}
set input_n {0.31 1.21}
set output_n {0.38 1.28}
set keeper_p {2.76 3.06}
set full_p {1.91 3.06}

# gate and contact columns, left to right
set xb 0.27
set gate_xn5 0.525
set source_x 0.78
set gate_xn6 1.51
set gate_xp4 1.75
set x_left 2.27
set gate_pl 2.525
set precharge_source 2.78
set gate_dl 2.835
set source_d 3.09
set gate_dr 3.345
set gate_pr 3.655
set x_right 3.91
set vss_left 4.42
set gate_pa 4.675
set gate_xa 4.985
set q_x 5.24
set gate_xb 5.495
set gate_pb 5.805
set vss_right 6.06
set vdd_left 4.73
set vdd_right 5.75
set q_keeper 6.57
set gate_xn8 6.96
set source_q 7.38
set gate_xn7 7.635
set qb 7.89

# each tall strip starts 0.07 clear of the long gate beside it, which puts that gate 0.14 from its contact

# nmos diffusion: x keeper joined to the input stack, output stack, q keeper
devices::strip ndiff 0.12 2.12 {*}$keeper_n
devices::strip ndiff 2.12 4.06 {*}$input_n
devices::strip ndiff 4.27 6.21 {*}$output_n
devices::strip ndiff 6.42 8.04 {*}$keeper_n

# pmos diffusion: x keeper with precharge, output pull-up, q keeper
devices::strip pdiff 0.12 2.93 {*}$keeper_p
devices::strip pdiff 4.58 5.90 {*}$full_p
devices::strip pdiff 6.42 7.23 {*}$keeper_p
devices::strip pdiff 7.23 8.04 {*}$full_p

# gates through both rows
devices::gate $gate_xn5 0.13 3.24
devices::gate $gate_pl 0.13 3.24
devices::gate $gate_xa 0.20 3.26
devices::gate $gate_xb 0.20 3.26
devices::gate $gate_xn8 0.13 3.24 0.40
devices::gate $gate_xn7 0.13 3.24

# keeper on X: the NMOS half long, the PMOS half short, one gate joined at the well edge
devices::gate $gate_xn6 0.13 $template::nwell_bottom 1.08
devices::gate $gate_xp4 $template::nwell_bottom 3.24 0.60

# gates of the nmos row alone
devices::gate $gate_dl 0.13 1.58
devices::gate $gate_dr 0.13 1.58
devices::gate $gate_pr 0.13 1.89
devices::gate $gate_pa 0.20 1.65
devices::gate $gate_pb 0.20 1.65

# diffusion contacts
set cuts_input {0.59 0.93}
set cuts_output {0.66 1.00}
set cuts_full {2.145 2.485 2.825}
cuts ndc $xb 0.46
cuts ndc $source_x 0.46
cuts ndc $x_left $cuts_input
cuts ndc $source_d $cuts_input
cuts ndc $x_right $cuts_input
cuts ndc $vss_left $cuts_output
cuts ndc $q_x {0.785 1.125}
cuts ndc $vss_right $cuts_output
cuts ndc $q_keeper 0.46
cuts ndc $source_q 0.46
cuts ndc $qb 0.46
cuts pdc $xb 2.91
cuts pdc $source_x 2.91
cuts pdc $x_left 2.91
cuts pdc $precharge_source 2.91
cuts pdc $vdd_left $cuts_full
cuts pdc $q_x $cuts_full
cuts pdc $vdd_right {2.23 2.57 2.91}
cuts pdc $q_keeper 2.91
cuts pdc $source_q $cuts_full
cuts pdc $qb $cuts_full

# rails
column $source_x 0 0.59
column $source_d 0 1.06
column $vss_left 0 1.13
column $vss_right 0 1.13
column $source_q 0 0.59
column $source_x 2.78 $top
column $precharge_source 2.78 $top
column $vdd_left 2.015 $top
column $vdd_right 2.10 $top
column $source_q 2.015 $top

# XB
column $xb 0.33 3.04
devices::metal $xb 2.43 1.88 2.59
pad $gate_xp4 2.51

# X
column $x_left 0.46 3.04
column $x_right 0.46 2.59
devices::metal 0.54 0.80 0.75 1.06
devices::metal 0.54 0.85 $x_left 1.01
pad 0.62 0.93
devices::metal $x_left 2.43 4.39 2.59
pad 4.26 2.51

# X to the output stack over the top of the pull-up
devices::poly 4.195 2.36 4.325 3.26
devices::poly 4.195 3.13 [expr {$gate_xb + 0.065}] 3.26
devices::poly [expr {$gate_xa - 0.065}] 1.45 [expr {$gate_xb + 0.065}] 1.58

# D
devices::poly 2.77 1.28 3.41 1.58
cut pc $source_d 1.43

# P from the input stack to the output stack
devices::poly [expr {$gate_pl - 0.065}] 1.76 4.48 1.89
devices::poly 4.35 1.35 4.48 1.89
pad 4.59 1.50
pad 5.89 1.50
devices::metal 4.46 1.42 4.91 1.58
devices::metal 4.75 0.31 4.91 1.58
devices::metal 5.57 0.31 5.73 1.58
devices::metal 5.57 1.42 6.02 1.58

# Q
devices::metal 5.11 0.705 5.37 1.205
column $q_x 0.705 2.955
devices::metal 5.16 1.76 $q_keeper 1.92
devices::metal $q_keeper 0.85 7.63 1.01
devices::metal 7.42 0.80 7.63 1.06
pad 7.55 0.93

# QB
column $qb 0.33 2.955
pad $gate_xn8 1.48
devices::metal 6.83 1.40 $qb 1.56

# pins
devices::pin D input 2.975 1.30 3.265 2.245
devices::pin P input 4.75 0.31 5.73 0.525 clock
devices::pin Q output 6.375 0.33 6.65 3.04

devices::finish
