# Use case 2: the published operating point, 2026-12-21

- Commit: e8eacbb
- Commands: `bin/lumtas opoint specs/opoint_paper.tcl`; `make test-opoint` (tests/equations.test,
  tests/spec.test, tests/opoint.test); `tclsh tests/all.tcl -file misses.test` for the listed miss.
- ngspice 45, the ideal core `benches/ideal/core.sp` (a bench built from ideal sources and
  switches, not a block), reltol 1e-5, 1 ps steps.

## The equations at the TDA paper's point (C = 1 pF, V_Href = 0.7 V, t_off = 640 ps, I_B01 = 94 uA, I_B02 = 19.6 uA, I_B03 = 227.3 uA)

| figure | `lumtas opoint` | by hand | the paper (section 3) |
|---|---|---|---|
| G | 16.39 | 321.3/19.6 = 16.39 | 16.4 |
| dt_IN,max | 1.539 ns | 0.7 pC/321.3 uA - 0.64 ns = 1.539 ns | 1575 ps (compared only) |
| t_MSUS | 25.9 ns | (0.7 pC - 301.7 uA x 0.64 ns)/19.6 uA = 25.86 ns | |
| t_MIN | 51.7 ns | 2 t_MSUS | |
| f_MAX | 19.3 MHz | 1/t_MIN | |

## Second simulation: the ideal core against the equations

| run | G_sim | against | limit_sim, ns | against eq. 8 | t_MSUS_sim, ns | against |
|---|---|---|---|---|---|---|
| dt 130 ps (Fig. 15) | 16.3929 | eq. 3: 16.3929, 0.000 % | 1.53865 | 0.000 % | 25.8629 | eq. 10: 0.000 % |
| dt 1.50 ns | 16.3929 | eq. 3: 0.000 % | 1.53865 | 0.000 % | 25.8629 | 0.000 % |
| dt 1.57 ns (Fig. 16) | 16.0855 | eq. 3: -1.875 %: listed miss | 1.53865 | 0.000 % | 25.8629 | 0.000 % |
| C_c 50 fF, lagging node floating | 15.6121 | model_gain 15.6122, -0.001 % | 1.54456 | | 25.8582 | |
| C_c 50 fF, lagging node held (D3) | 16.3555 | model_gain_held 16.3557, -0.001 % | 1.54484 | | 25.9595 | |
| t_d 1.5 ns | 16.3929 | eq. 3: 0.000 % | 1.53865 | | 27.3629 | model_t_msus 27.3629, 0.000 % |

The gain at dt = 1.57 ns misses the 1 % the issue asks for: 1.57 ns lies past eq. 8's limit of
1.539 ns, so X01 reaches V_Href 31 ps before DONE and fires early. The paper prints a limit of
1575 ps, which would put 1.57 ns inside. The case stays in `tests/misses.test` and is printed by
`make test` as a listed miss.

With the hold switch of D3, C_c's first-order effect on the gain cancels: G = code C (C + 2 C_c) /
(C + C_c)^2 (-0.23 % at 50 fF and 1 pF; -0.83 % at 50 fF and 0.5 pF), against C/(C + C_c) for a
floating lagging node (-4.8 % and -9.1 %). See doc/design_review.rst, DR4.

Time: the seven ideal-core runs take about 7 s; the whole `make test-opoint` about 8 s.
