# Telescopic OTA cell

from .circuit import Cell, NFET, PFET, RES, MIM

PORTS = ["vdda", "vss", "inp", "inn", "outp", "outn", "vcm", "iref", "en"]


def cell(design):
    """Build the OTA netlist from the [ota] table of a design file."""
    size = design["ota"]["devices"]
    sense = design["ota"]["sense"]
    ota = Cell("ota", list(PORTS))

    def nfet(name, d, g, s, role, group=""):
        ota.add(name, NFET, (d, g, s, "vss"), size[role], group)

    def pfet(name, d, g, s, role, group=""):
        ota.add(name, PFET, (d, g, s, "vdda"), size[role], group)

    # reference current and its mirrors; cascodes hold ref and mirror at the load's drain voltage
    nfet("refcas", "iref", "vnc", "rn", "refcas", "nbias")
    nfet("ref", "rn", "iref", "vss", "ref", "nbias")
    nfet("mirrorcas", "pbias", "vnc", "mn", "mirrorcas", "nbias")
    nfet("mirror", "mn", "iref", "vss", "mirror", "nbias")
    pfet("pref", "pbias", "pbias", "vdda", "pref", "pbias")

    # telescopic core; the inp device drives outn
    pfet("tail", "tail", "pbias", "vdda", "tail", "tail")
    pfet("inp", "dn", "inp", "tail", "input", "pair")
    pfet("inn", "dp", "inn", "tail", "input", "pair")
    pfet("pcasn", "outn", "gn", "dn", "pcas", "pcas")
    pfet("pcasp", "outp", "gp", "dp", "pcas", "pcas")
    nfet("ncasn", "outn", "vnc", "sn", "ncas", "ncas")
    nfet("ncasp", "outp", "vnc", "sp", "ncas", "ncas")
    nfet("loadn", "sn", "iref", "vss", "load", "load")
    nfet("loadp", "sp", "iref", "vss", "load", "load")
    nfet("cmloadn", "sn", "cmc", "vss", "cmload", "load")
    nfet("cmloadp", "sp", "cmc", "vss", "cmload", "load")

    # common-mode sense strings, outp and outn to sense
    segments = int(sense["segments"])
    for side in ("p", "n"):
        nodes = [f"out{side}"] + [f"rs{side}{k}" for k in range(1, segments)] + ["sense"]
        for k in range(segments):
            ota.add(f"rsense{side}{k}", RES, (nodes[k], nodes[k + 1], "vss"), sense, "sense")

    # sense bypass capacitors; the top plate sits on the high-impedance sense node
    bypass = {"w": sense["cap_w"], "l": sense["cap_l"]}
    ota.add("csensep", MIM, ("sense", "outp"), bypass, "sensecap")
    ota.add("csensen", MIM, ("sense", "outn"), bypass, "sensecap")

    # common-mode amplifier; cmc rises with the output common mode
    pfet("cmtail", "ctail", "pbias", "vdda", "cmtail", "cmtail")
    pfet("cmsense", "cd", "sense", "ctail", "cmpair", "cmpair")
    pfet("cmref", "cmc", "vcm", "ctail", "cmpair", "cmpair")
    nfet("cmdiode", "cd", "cd", "vss", "cmdiode", "cmdiode")
    nfet("cmcdiode", "cmc", "cmc", "vss", "cmdiode", "cmdiode")

    # pair-drain reference, one pair threshold above vcm
    pfet("xsource", "x", "pbias", "vdda", "xsource", "pbias")
    pfet("xfollower", "vss", "vcm", "x", "xfollower", "xfollower")

    # folded boosters that hold dn and dp at x through the cascode gates
    nfet("breplica", "vdda", "x", "sb", "breplica", "booster")
    nfet("btail", "sb", "iref", "vss", "btail", "nbias")
    nfet("boostn", "fn", "dn", "sb", "booster", "booster")
    nfet("boostp", "fp", "dp", "sb", "booster", "booster")
    pfet("bsourcen", "fn", "pbias", "vdda", "bsource", "bsource")
    pfet("bsourcep", "fp", "pbias", "vdda", "bsource", "bsource")
    pfet("bfoldn", "gn", "rn", "fn", "bfold", "bfold")
    pfet("bfoldp", "gp", "rn", "fp", "bfold", "bfold")
    nfet("bloadn", "gn", "iref", "vss", "bload", "nbias")
    nfet("bloadp", "gp", "iref", "vss", "bload", "nbias")

    # NMOS cascode gate
    pfet("vncsource", "vnc", "pbias", "vdda", "vncsource", "pbias")
    nfet("vncdiode", "vnc", "vnc", "vss", "vncdiode", "vncdiode")

    # start-up leak into vnc; ref, mirror and vnc otherwise share a zero-current state
    pfet("vncstart", "vnc", "enb", "vdda", "vncstart", "enable")

    # enable: en low turns every branch off
    pfet("eninvp", "enb", "en", "vdda", "switch", "enable")
    nfet("eninvn", "enb", "en", "vss", "switch", "enable")
    pfet("enpbias", "pbias", "en", "vdda", "switch", "enable")
    nfet("eniref", "iref", "enb", "vss", "switch", "enable")
    nfet("encmc", "cmc", "enb", "vss", "switch", "enable")
    pfet("engn", "gn", "en", "vdda", "switch", "enable")
    pfet("engp", "gp", "en", "vdda", "switch", "enable")
    return ota
