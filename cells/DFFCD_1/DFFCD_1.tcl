devices::begin DFFCD_1 17
namespace import devices::cut devices::cuts devices::pad devices::column devices::upright_via devices::jumper

set top $template::height

# nmos columns, left island: x keeper, discharge stack, data inverter
set xb 0.27
set gate_n2 0.525
set vss_a 0.78
set gate_n1a 1.035
set gate_n3a 1.345
set gate_n5a 1.775
set x_n 2.03
set gate_n5b 2.285
set gate_n3b 2.715
set gate_n1b 3.195
set vss_b 3.45
set gate_d 3.765
set y_node 4.02

# nmos columns, output keeper
set q_keep 4.465
set gate_n10 4.855
set vss_c 5.245
set gate_q 5.50
set qb_node 5.755

# nmos columns, output pull-down
set q_left 6.265
set gate_n6a 6.52
set gate_n7a 6.83
set vss_d 7.085
set gate_n7b 7.34
set gate_n6b 7.65
set q_right 7.905

# pmos columns
set gate_p4 1.55
set x_p 2.08
set gate_p1 2.61
set vdd_a 1.16
set vdd_b 3.00
set y_p 3.51
set vdd_c 4.02
set gate_p2a 4.275
set q_p 4.53
set gate_p2b 4.785
set vdd_d 5.10
set vdd_e 7.125
set gate_p7 7.515

# diffusion contact rows
set rows_wide {0.59 0.93}
set row_low 0.46
set row_high 1.06
set row_top 2.91
set row_mid 2.40

# nmos diffusion, narrowed around X for the half-width QB fingers
devices::strip ndiff 0.12 0.72 0.31 0.61
devices::strip ndiff 0.70 1.64 0.31 1.21
devices::strip ndiff 1.64 2.42 0.31 0.76
devices::strip ndiff 2.42 3.60 0.31 1.21
devices::strip ndiff 3.52 4.17 0.31 0.61
devices::strip ndiff 4.315 5.905 0.91 1.21
devices::strip ndiff 6.115 8.055 0.31 1.21

# pmos diffusion
devices::strip pdiff 0.12 0.93 2.76 3.06
devices::strip pdiff 1.01 3.15 2.25 2.55
devices::strip pdiff 3.36 3.92 2.10 2.55
devices::strip pdiff 3.92 5.905 1.91 3.06
devices::strip pdiff 6.975 8.055 2.76 3.06

# discharge stack, with the QB pair joined under the ground rail
foreach x [list $gate_n1a $gate_n3a $gate_n3b $gate_n1b] {
    devices::gate $x 0.13 1.39
}
devices::gate $gate_n5a 0.13 1.43
devices::gate $gate_n5b 0.13 0.94
devices::poly 1.71 0.11 2.35 0.24
pad 1.74 1.43

# P of the stack joined over it, and on up to the precharge gate
devices::gate $gate_n3a 1.39 1.89
devices::gate $gate_n3b 1.39 1.89
devices::poly 1.28 1.76 2.84 1.89
devices::gate $gate_p1 1.76 2.73 0.40
pad 2.80 1.43

# D of the stack, and the data inverter
pad 0.92 1.43
devices::poly 3.13 1.28 3.83 1.41
devices::gate $gate_d 0.13 2.73
pad 3.68 2.77

# x keeper, and X over the top of the pull-up
devices::gate $gate_n2 0.13 3.26
devices::gate $gate_p4 2.07 2.73 0.40
pad 1.53 2.80
devices::poly 1.93 2.82 2.23 3.26
cut pc $x_p 2.97
devices::poly [expr {$gate_n2 - 0.065}] 3.13 [expr {$gate_p2b + 0.065}] 3.26
devices::gate $gate_p2a 1.73 3.26
devices::gate $gate_p2b 1.73 3.26

# output keeper, with Q taken over the top of its pull-up
devices::gate $gate_n10 0.73 1.39 0.40
pad 5.10 1.43
devices::gate $gate_q 0.73 3.24
devices::poly [expr {$gate_q - 0.065}] 3.13 6.345 3.26
devices::poly 6.045 2.77 6.345 3.26
cut pc 6.195 2.92
devices::gate $gate_p7 2.30 3.24 0.40
pad $gate_p7 2.45

# output pull-down, with Y brought from the data inverter under the ground rail
foreach x [list $gate_n6a $gate_n7a $gate_n7b $gate_n6b] {
    devices::gate $x 0.13 1.39
}
devices::poly 6.765 0.11 7.405 0.24
devices::poly 6.765 1.28 7.405 1.58
cut pc $vss_d 1.43
devices::gate $gate_n6a 1.39 1.89
devices::gate $gate_n6b 1.39 1.89
devices::poly [expr {$gate_n6a - 0.065}] 1.76 [expr {$gate_n6b + 0.065}] 1.89
devices::poly 4.24 0.11 4.54 0.55
cut pc 4.39 0.40
devices::poly 4.24 0.11 [expr {$gate_n6a + 0.065}] 0.24

# nmos contacts
cuts ndc $xb $row_low
cuts ndc $vss_a $row_low
cuts ndc $x_n $row_low
cuts ndc $vss_b $rows_wide
cuts ndc $y_node $row_low
cuts ndc $q_keep $row_high
cuts ndc $vss_c $row_high
cuts ndc $qb_node $row_high
cuts ndc $q_left $rows_wide
cuts ndc $vss_d $row_low
cuts ndc $q_right $rows_wide

# pmos contacts
cuts pdc 0.27 $row_top
cuts pdc 0.78 $row_top
cuts pdc $vdd_a $row_mid
cuts pdc $x_p $row_mid
cuts pdc $vdd_b $row_mid
cuts pdc $y_p 2.325
cuts pdc $vdd_c 2.32
cuts pdc $q_p $row_mid
cuts pdc $vdd_d $row_top
cuts pdc $qb_node $row_top
cuts pdc $vdd_e $row_top
cuts pdc $q_right $row_top

# ground
column $vss_a 0 0.59
column $vss_b 0 1.06
devices::metal [expr {$vss_c - 0.13}] 0.98 [expr {$vss_c + 0.13}] 1.14
column $vss_c 0 1.14
column $vss_d 0 0.59

# supply
column 0.27 2.78 $top
column $vdd_a 2.27 $top
column $vdd_b 2.27 $top
column $vdd_c 2.19 $top
foreach x [list $vdd_d $vdd_e] {
    devices::metal [expr {$x - 0.13}] 2.83 [expr {$x + 0.13}] $top
}

# XB
column $xb 0.33 2.09
devices::metal 0.19 1.93 1.61 2.09
devices::metal 1.45 1.93 1.61 2.93
column 0.78 1.93 3.04

# X
devices::metal 1.95 0.33 2.16 1.00
devices::metal 2.00 0.33 2.16 2.48
devices::metal 1.95 2.32 2.21 2.48
devices::metal 2.00 2.32 2.16 3.05
devices::metal 1.95 2.89 2.21 3.05

# D, with its two halves joined on Metal2 over the stack
column 0.92 1.35 1.51
upright_via 0.92 1.47
devices::metal 0.575 1.155 1.00 1.51
devices::via1 3.60 2.77
jumper 0.92 1.47 0.92 2.77
jumper 0.92 2.77 3.60 2.77
devices::pin D input 3.455 2.64 3.76 3.045

# Y
column $y_node 0.33 1.76
devices::metal 3.43 1.60 4.10 1.76
column $y_p 1.60 2.455
devices::metal 3.94 0.32 4.52 0.48

# QB, from the output keeper to the stack on Metal2
devices::metal 1.53 1.27 1.82 1.59
devices::paint_box via1 1.575 1.33 1.775 1.53
jumper 1.675 1.43 1.675 2.31
jumper 1.675 2.31 $gate_p7 2.31
devices::metal 4.97 1.35 5.835 1.51
column $qb_node 0.93 1.51
devices::via1 5.10 1.43
jumper 5.10 2.31 5.10 1.43
devices::metal 5.49 2.78 5.90 3.05
devices::via1 $qb_node 2.85
jumper $qb_node 2.31 $qb_node 2.85
devices::metal 7.35 2.30 7.645 2.62
upright_via $gate_p7 2.45
jumper $gate_p7 2.31 $gate_p7 2.45

# P, from the stack to the pull-down on Metal2
devices::metal 2.495 1.155 3.02 1.59
devices::paint_box via1 2.77 1.33 2.97 1.53
jumper 2.87 1.43 2.87 0.84
jumper 2.87 0.84 $vss_d 0.84
jumper $vss_d 0.84 $vss_d 1.43
devices::via1 $vss_d 1.43
devices::pin P input 6.815 1.30 7.23 1.785 clock

# Q
devices::metal 4.385 0.93 4.545 1.19
devices::metal 4.385 1.03 4.61 1.19
column $q_p 1.03 2.53
devices::metal 4.45 2.27 6.345 2.53
column $q_left 0.46 3.05
devices::metal 6.115 2.79 6.345 3.05
devices::metal $q_left 0.90 $q_right 1.06
column $q_right 0.46 3.04
devices::pin Q output 6.185 1.575 6.625 3.05

devices::finish
