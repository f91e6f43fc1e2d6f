# paper_other_units: the paper's operating point written with other suffixes.
kind   opoint
C      1000fF
V_Href 700mV
t_off  0.64ns
I_B01  0.094mA
I_B02  19600nA
I_B03  0.2273mA
