* Chimla noise calibration: channel thermal noise of each device geometry versus drain current, from the kit's
* own .noise (BSIM4 tnoimod=1), in saturation at |Vds| = {{ vds }} V, Vbs = 0. Bench-only ideal sources.
.lib "{{ lib }}" {{ corner }}
.temp {{ temp }}
{% for g in geoms %}
VD{{ loop.index0 }} D{{ loop.index0 }} 0 {{ vds if g.kind == "nfet" else -vds }}
VG{{ loop.index0 }} G{{ loop.index0 }} 0 0 ac 1
XC{{ loop.index0 }} D{{ loop.index0 }} G{{ loop.index0 }} 0 0 {{ g.model }} W={{ g.w }} L={{ g.l }} nf={{ g.nf }}
HO{{ loop.index0 }} O{{ loop.index0 }} 0 VD{{ loop.index0 }} 1
{% endfor %}
.control
set sqrnoise
{% for g in geoms %}
{% set i = loop.index0 %}
foreach vg {{ vgs | join(" ") }}
let vgv = {{ 1 if g.kind == "nfet" else -1 }} * $vg
alter VG{{ i }} dc = $&vgv
op
let idd = abs(@m.xc{{ i }}.m{{ g.model }}[id])
set idv = "$&idd"
noise v(O{{ i }}) VG{{ i }} lin 2 {{ f_cal }} {{ 2 * f_cal }} 1
setplot noise1
let th = onoise.m.xc{{ i }}.m{{ g.model }}.id[0]
echo CAL {{ i }} $vg $idv $&th
destroy all
end
alter VG{{ i }} dc = 0
{% endfor %}
quit
.endc
.end
