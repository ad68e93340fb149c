* palmic-preamp bench supply and code drivers
.include sources.spice

.param code=31
.param g0={code-2*floor(code/2)} g1={floor(code/2)-2*floor(code/4)}
.param g2={floor(code/4)-2*floor(code/8)} g3={floor(code/8)-2*floor(code/16)} rb={floor(code/16)}

vlrange lrange 0 {vdd*rb}
vlg3 lg3 0 {vdd*g3}
vlg2 lg2 0 {vdd*g2}
vlg1 lg1 0 {vdd*g1}
vlg0 lg0 0 {vdd*g0}
xdrange lrange range driver
xdg3 lg3 g3 driver
xdg2 lg2 g2 driver
xdg1 lg1 g1 driver
xdg0 lg0 g0 driver
