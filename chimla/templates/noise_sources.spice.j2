{# Bench-only device noise for one MOSFET (ideal elements: never part of a signed-off cell).
   VNS senses the current into the drain; FNS copies it into RNS ∥ CNS, so v(NSF) = RNS·Id low-passed with
   τ = RNS·CNS; VNU is a unit trnoise voltage (rms 1 V, white to 1/(2·NT), one-sided PSD 2·NT V²/Hz); BN puts
   across drain and source the current i_n = v(NU)·sqrt(S_i/(2·NT)), so i_n has the one-sided PSD S_i(Id) of
   the kit's channel thermal noise at the (filtered) current: ln S_i = pwl(ln|Id|) through the kit's own .noise
   channel term for this geometry, corner and temperature (noise_cal.cir.j2). |Id| is taken as sqrt(Id²+I0²) so
   ln() and its derivative stay finite when the device is off.
   Why the filter: the sensed drain current holds the displacement current of the drain's junction and overlap
   capacitance, and BN drives that node, so BN -> dV/dt -> C·dV/dt -> |Id| -> BN is a loop with no state in it.
   Its gain does not shrink with the time step, and it is largest where the device carries little channel
   current (i_n ∝ √|Id|, so d i_n / d|Id| ∝ 1/√|Id|): a large noise sample there makes Newton fail, and as the
   step is cut the sensed C·ΔV/dt turns into round-off, so a smaller step does not help ("Timestep too small",
   trouble with the sense branch: every attempt on the StrongARM's M2 at VCM 0.85 V). CNS puts a state in the
   loop: its gain falls as dt/τ. τ = 10 ps is far below the ~100 ps over which a device's bias moves in a
   decision, and in the static check (DC) it changes nothing. chimla_nz (0 or 1) switches every source off. #}
VNS_{{ n }} {{ d }} NSD_{{ n }} 0
FNS_{{ n }} 0 NSF_{{ n }} VNS_{{ n }} 1
RNS_{{ n }} NSF_{{ n }} 0 {{ "%g" % rs }}
CNS_{{ n }} NSF_{{ n }} 0 {{ "%.4g" % (tau / rs) }}
VNU_{{ n }} NSU_{{ n }} 0 trnoise(1 {{ nt }} 0 0)
BN_{{ n }} {{ d }} {{ s }} I = v(chimla_nz)*v(NSU_{{ n }})*exp(0.5*(pwl(ln(sqrt(v(NSF_{{ n }})*v(NSF_{{ n }})+{{ "%.3e" % (i0 * i0 * rs * rs) }})), {% for x, y in pts %}{{ "%.5f" % (x + lnrs) }},{{ "%.5f" % y }}{{ ", " if not loop.last }}{% endfor %}) + {{ "%.6f" % lnk }}))
