"""Cp from the extraction in the brief's relations, with the arithmetic shown (issue 4).

Cp = the devices' own capacitance on a pre-amp output (hand formula of `chimla size`: junction, overlap, the
next stage's gate) + the wiring capacitance Magic extracts on that net (`layout.cp_from_extraction`, the mean of
the two sides). With it:
  - double tail (and StrongARM's X nodes): both nodes fall to ground, pre-amp energy 2·Cp·VDD²;
  - dynamic bias: 2·Cp·VDD² − VDD·Cp·(VD1 + VD2), VD1/VD2 the Di voltages at the end of evaluation, read from
    the transient of the extracted cell; and the gain relation 2·Ctail/Cp with Ctail from the drawn MIM.
The pre-amp share is printed beside the measured energy per decision of the same transient: the rest is latch,
clock and compensators.
"""
from . import layout, netlist, sizing
from .benches import harness as H
from .ngspice import run
from .pdk import tech
from .spec import Spec


def preamp(topology: str, spec: Spec, cond: H.Conditions) -> dict:
    _, rep = sizing.size(topology, spec)
    wire = layout.cp_from_extraction(topology)
    c_wire = sum(wire.values()) / len(wire)
    cp = rep.cp_device_ff + c_wire
    vdd = cond.vdd
    dv = float(spec.conditions["dvin_delay_v"])
    vref = float(spec.conditions["vref_v"])
    tim = H.timing(spec)
    t_end = tim["t_eval"] + tim["period"] / 2 - 0.1e-9          # where the decision is read
    n1, n2 = layout.PREAMP_NODES[topology]
    meas = "\n".join(f".meas tran {name} find v(xdut.{node.lower()}) at={t_end:.6g}"
                     for name, node in (("vd1", n1), ("vd2", n2)))
    case = H.Case(vref + dv, vref, f"+{dv * 1e3:g} mV")
    deck = H.deck(topology, netlist.load_sizes(topology), spec, cond, [case], f"cp check {topology} {cond.tag}",
                  cell=layout.extracted_netlist(topology), extra=meas)
    out, folder = run(deck, f"cp_check_{topology}_{cond.tag}")
    got = {ln.split()[0].lower(): float(ln.split("=")[1]) for ln in out.splitlines()
           if ln.lower().startswith(("vd1 ", "vd2 ")) and "=" in ln}
    vd1, vd2 = got.get("vd1"), got.get("vd2")
    [w] = H.load_waves(folder, [case], tim)
    e_meas = H.energy(w, vdd) * 1e15
    r = dict(topology=topology, corner=cond.tag, cp_device_ff=rep.cp_device_ff, cp_wire_ff=c_wire,
             cp_wire_sides_ff=wire, cp_ff=cp, vd1=vd1, vd2=vd2, e_measured_fj=e_meas)
    full = 2 * cp * vdd ** 2
    if topology == "dynbias":
        r["e_preamp_fj"] = full - vdd * cp * (vd1 + vd2)
        r["formula"] = (f"2·Cp·VDD² − VDD·Cp·(VD1+VD2) = {full:.1f} − {vdd:g}·{cp:.2f}·({vd1:.3f}+{vd2:.3f})"
                        f" = {r['e_preamp_fj']:.1f} fJ")
        d = netlist.load_sizes(topology)["CTAIL"]
        m = tech()["mim"]
        ctail = m["ca_ff_um2"] * (d["w"] + m["dw_um"]) * (d["l"] + m["dw_um"])
        r.update(ctail_ff=ctail, gain=2 * ctail / cp)
        r["gain_text"] = f"2·Ctail/Cp = 2·{ctail:.1f}/{cp:.2f} = {r['gain']:.1f}"
    else:
        r["e_preamp_fj"] = full
        r["formula"] = (f"2·Cp·VDD² = 2·{cp:.2f}·{vdd:g}² = {full:.1f} fJ (both nodes to ground; measured end "
                        f"{vd1:.3f}/{vd2:.3f} V)")
    return r


def text(r: dict) -> str:
    lines = [f"{r['topology']} {r['corner']}: Cp = {r['cp_device_ff']:.2f} fF devices (hand) + "
             f"{r['cp_wire_ff']:.2f} fF wiring (extracted, "
             + "/".join(f"{k} {v:.2f}" for k, v in r["cp_wire_sides_ff"].items()) + f") = {r['cp_ff']:.2f} fF",
             f"  pre-amp {r['formula']}; measured energy per decision {r['e_measured_fj']:.1f} fJ "
             f"(pre-amp share {100 * r['e_preamp_fj'] / r['e_measured_fj']:.0f} %)"]
    if "gain_text" in r:
        lines.append(f"  gain {r['gain_text']}")
    return "\n".join(lines)
