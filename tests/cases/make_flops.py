"""Writes the two hand-written flip-flop cases"""

from pathlib import Path

LOW = ("clkn", "clkp")
HIGH = ("clkp", "clkn")


def flop(name, edge):
    master, slave = (LOW, HIGH) if edge == "rise" else (HIGH, LOW)
    word = "rising" if edge == "rise" else "falling"
    lines = [
        f"* Hand-written {word}-edge flip-flop with an inverted output, written by make_flops.py",
        f".SUBCKT {name} CLK D QN VDD VSS",
        "* clock inverters",
        "MC0 clkn CLK VSS VSS nmos_rvt w=54n l=20n nfin=2",
        "MC1 clkn CLK VDD VDD pmos_rvt w=54n l=20n nfin=2",
        "MC2 clkp clkn VSS VSS nmos_rvt w=54n l=20n nfin=2",
        "MC3 clkp clkn VDD VDD pmos_rvt w=54n l=20n nfin=2",
        "* data inverter",
        "MD0 db D VSS VSS nmos_rvt w=54n l=20n nfin=2",
        "MD1 db D VDD VDD pmos_rvt w=54n l=20n nfin=2",
        "* master pass gate",
        f"MT0 db {master[0]} m1 VSS nmos_rvt w=54n l=20n nfin=2",
        f"MT1 db {master[1]} m1 VDD pmos_rvt w=54n l=20n nfin=2",
        "* master loop",
        "MM0 m2 m1 VSS VSS nmos_rvt w=27n l=20n nfin=1",
        "MM1 m2 m1 VDD VDD pmos_rvt w=27n l=20n nfin=1",
        f"MM2 m1 {slave[0]} mf0 VSS nmos_rvt w=27n l=20n nfin=1",
        "MM3 mf0 m2 VSS VSS nmos_rvt w=27n l=20n nfin=1",
        f"MM4 m1 {slave[1]} mf1 VDD pmos_rvt w=27n l=20n nfin=1",
        "MM5 mf1 m2 VDD VDD pmos_rvt w=27n l=20n nfin=1",
        "* slave pass gate",
        f"MT2 m1 {slave[0]} s1 VSS nmos_rvt w=27n l=20n nfin=1",
        f"MT3 m1 {slave[1]} s1 VDD pmos_rvt w=27n l=20n nfin=1",
        "* slave loop",
        "MS0 s2 s1 VSS VSS nmos_rvt w=27n l=20n nfin=1",
        "MS1 s2 s1 VDD VDD pmos_rvt w=27n l=20n nfin=1",
        f"MS2 s1 {master[0]} sf0 VSS nmos_rvt w=27n l=20n nfin=1",
        "MS3 sf0 s2 VSS VSS nmos_rvt w=27n l=20n nfin=1",
        f"MS4 s1 {master[1]} sf1 VDD pmos_rvt w=27n l=20n nfin=1",
        "MS5 sf1 s2 VDD VDD pmos_rvt w=27n l=20n nfin=1",
        "* output inverter in two fingers",
        "MO0 QN s2 VSS VSS nmos_rvt w=81n l=20n nfin=3",
        "MO1 QN s2 VSS VSS nmos_rvt w=81n l=20n nfin=3",
        "MO2 QN s2 VDD VDD pmos_rvt w=81n l=20n nfin=3",
        "MO3 QN s2 VDD VDD pmos_rvt w=81n l=20n nfin=3",
        ".ENDS",
        "",
    ]
    return "\n".join(lines)


if __name__ == "__main__":
    here = Path(__file__).parent
    (here / "dff_rise.cdl").write_text(flop("DFFR_CASE", "rise"))
    (here / "dff_fall.cdl").write_text(flop("DFFF_CASE", "fall"))
