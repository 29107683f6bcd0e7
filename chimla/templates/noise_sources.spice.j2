{# Bench-only device noise for one MOSFET (ideal sources: never part of a signed-off cell).
   VNS senses the channel current in series with the drain; VNU is a unit trnoise voltage (rms 1 V, white to
   1/(2·NT), one-sided PSD 2·NT V²/Hz); BN puts across drain and source the current
   i_n = v(NU)·sqrt(S_i/(2·NT)), so i_n has the one-sided PSD S_i(Id) of the kit's channel thermal noise at the
   instantaneous current: ln S_i = pwl(ln|Id|) through the kit's own .noise channel term for this geometry,
   corner and temperature (noise_cal.cir.j2). |Id| is taken as sqrt(Id²+I0²) so ln() and its derivative stay
   finite when the device is off. chimla_nz (0 or 1) switches every source off for the noiseless threshold
   search. #}
VNS_{{ n }} {{ d }} NSD_{{ n }} 0
VNU_{{ n }} NSU_{{ n }} 0 trnoise(1 {{ nt }} 0 0)
BN_{{ n }} {{ d }} {{ s }} I = v(chimla_nz)*v(NSU_{{ n }})*exp(0.5*(pwl(ln(sqrt(i(VNS_{{ n }})*i(VNS_{{ n }})+{{ "%.3e" % (i0 * i0) }})), {% for x, y in pts %}{{ "%.5f" % x }},{{ "%.5f" % y }}{{ ", " if not loop.last }}{% endfor %}) + {{ "%.6f" % lnk }}))
