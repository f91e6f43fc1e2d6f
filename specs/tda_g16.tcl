# tda_g16: the specification of the current-source TDA at gain code 16 (use case 1).
#
# Size and sign off the amplifier at code 16: linear range >= +-1 ns in both input orders,
# input rate >= 5 MHz with reset, supply <= 500 uA at 5 MHz, sigma(G)/G <= 3 % over 40
# fixed-seed mismatch runs, area <= 0.04 mm2, over VDD 3.0 to 3.6 V and -40 to 125 C.
# Values take SPICE suffixes: M is milli, so 5 MHz is written 5megHz.
#
# | key        | value     | what                                         |
# |------------|-----------|----------------------------------------------|
# | code       | 16        | gain code, 1 to 255                          |
# | range      | 1 ns      | linear input range, each input order         |
# | rate       | 5 MHz     | input rate, reset included                   |
# | supply     | 500 uA    | supply-current limit at the input rate       |
# | sigma_gain | 3 %       | sigma(G)/G limit from mismatch               |
# | area       | 40000 um2 | area limit (0.04 mm2)                        |
# | vdd_min    | 3.0 V     | lowest supply                                |
# | vdd_max    | 3.6 V     | highest supply                               |
# | temp_min   | -40 C     | lowest temperature                           |
# | temp_max   | 125 C     | highest temperature                          |
# | ibias      | 10 uA     | IBIAS, drawn out of the pin by the test chip |

kind       tda
code       16
range      1ns
rate       5megHz
supply     500uA
sigma_gain 3%
area       40000um2
vdd_min    3.0V
vdd_max    3.6V
temp_min   -40C
temp_max   125C
ibias      10uA
