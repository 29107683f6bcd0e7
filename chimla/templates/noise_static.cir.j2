* Chimla noise static check: {{ title }}
* The bench copy of the cell (with its device-noise sources) held at a static bias: CLK at a DC level where the
* pre-amp is a live differential amplifier (DIN/DIP near {{ v_target }} V). .noise gives the kit's channel thermal
* noise at v(DIN,DIP); the transient with the trnoise-driven sources on the same circuit must give the same rms
* over the same band. Bench-only ideal sources.
.lib "{{ lib }}" {{ corner }}
.temp {{ temp }}
.global chimla_nz
{{ cell }}
XDUT CLK INP INN OUTP OUTN VDD VSS chimla_{{ topology }}
VDD VDD 0 {{ vdd }}
VSS VSS 0 0
VCLK CLK 0 {{ vclk_lo }}
VINP INP 0 {{ vcm }} ac 1
VINN INN 0 {{ vcm }}
VNZ chimla_nz 0 1
.control
set wr_singlescale
set wr_vecnames
set sqrnoise
option numdgt=7
setseed {{ seed }}
dc VCLK {{ vclk_lo }} {{ vclk_hi }} 0.002
meas dc vck when v(xdut.din)={{ v_target }}
set vcks = "$&vck"
destroy all
alter VCLK dc = $vcks
echo VCLK $vcks
op
echo OP $&v(xdut.din) $&v(xdut.dip) $&v(outp) $&v(outn)
noise v(xdut.din, xdut.dip) VINP dec {{ ppd }} {{ f_lo }} {{ f_hi }} 1
setplot noise1
wrdata noise.txt {{ vecs | join(" ") }}
destroy all
tran {{ nt }} {{ t_stop }} 0 {{ nt }}
linearize v(xdut.din) v(xdut.dip)
wrdata tran.txt v(xdut.din) v(xdut.dip)
quit
.endc
.end
