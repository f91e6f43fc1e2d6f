# opoint_paper: the published operating point of the current-source TDA (use case 2).
#
# Source: "A 13.73 ns Input Time Range TDA Design Based on Adjustable Current Sources Using
# 40-nm CMOS Process", section 3 (Simulation and Analysis), the post-layout runs of Figs. 15
# and 16 with IN01 leading IN02. There the paper computes G = 16.4 (eq. 3) and a linear input
# range of 1575 ps (eq. 8) from these values.
#
# | key    | value    | what                                          |
# |--------|----------|-----------------------------------------------|
# | C      | 1 pF     | C301, C302: the capacitor of each node        |
# | V_Href | 0.7 V    | comparator threshold                          |
# | t_off  | 640 ps   | the lagging node's high-current window        |
# | I_B01  | 94 uA    | high-current source, first part               |
# | I_B02  | 19.6 uA  | low-current source                            |
# | I_B03  | 227.3 uA | high-current source, second part              |

kind   opoint
C      1pF
V_Href 0.7V
t_off  640ps
I_B01  94uA
I_B02  19.6uA
I_B03  227.3uA
