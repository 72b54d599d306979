from concurrent.futures import ThreadPoolExecutor

import pytest

from etchloop import spice

SECTIONS = ("tt", "fs")
DEVICES = ("nfet", "pfet")

# drain current in uA at W = 1 um, L = 0.5 um, |Vgs| = |Vds| = 3.3 V, 25 C
EXPECTED = {
    ("tt", "nfet"): 346,
    ("tt", "pfet"): 158,
    ("fs", "nfet"): 323,
    ("fs", "pfet"): 172,
}
TOLERANCE = 0.10

# least single-device current ratio at fs with the drain held at VDD/2
LEAST_RATIO = 1.94
LEAST_RATIO_TOLERANCE = 0.03

# The combined models set a scale of 1 um, so w and l are in um. The half
# pair holds its drains at VDD/2, as the ratio bench holds a DCVSL node.
UNIT_DEVICES = """
.temp 25
vdd vdd 0 3.3
vn vdd dn 0
xn dn vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
vp dp 0 0
xp dp 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
vmid mid 0 1.65
vnhalf mid dnhalf 0
xnhalf dnhalf vdd 0 0 sky130_fd_pr__nfet_g5v0d10v5 w=1 l=0.5
vphalf dphalf mid 0
xphalf dphalf 0 vdd vdd sky130_fd_pr__pfet_g5v0d10v5 w=1 l=0.5
"""

UNIT_CURRENTS = """
op
let nfet = i(vn)
let pfet = i(vp)
print nfet
print pfet
"""

SUPPLY_SWEEP = """
dc vdd 0 3.6 0.05
meas dc nfet_dc find i(vn) at=3.3
meas dc pfet_dc find i(vp) at=3.3
"""

# fs sweep of the sizing loop and the ratio bench
RATIO_SWEEP = """
foreach celsius -40 125
  option temp = $celsius
  foreach millivolts 3000 3600
    let volts = $millivolts / 1000
    let half = volts / 2
    alter vdd dc = $&volts
    alter vmid dc = $&half
    op
    let ratio = i(vnhalf) / i(vphalf)
    echo ratio_{$celsius}c_{$millivolts}mv = $&ratio
  end
end
"""

SWEEP_POINTS = [(-40, 3000), (-40, 3600), (125, 3000), (125, 3600)]


def measure(section, folder):
    text = spice.run(
        spice.deck(
            UNIT_DEVICES,
            UNIT_CURRENTS,
            SUPPLY_SWEEP,
            RATIO_SWEEP,
            section=section,
            title=f"unit currents, section {section}",
        ),
        folder / section,
    )
    return spice.figures(text)


@pytest.fixture(scope="module")
def corners(tmp_path_factory):
    folder = tmp_path_factory.mktemp("corners")
    # one ngspice process a section, each in its own run folder
    with ThreadPoolExecutor(max_workers=len(SECTIONS)) as executor:
        found = dict(zip(SECTIONS, executor.map(lambda section: measure(section, folder), SECTIONS)))
    print()
    print("section  nfet (uA)  pfet (uA)")
    for section in SECTIONS:
        print(f"{section:7}  {found[section]['nfet'] * 1e6:9.1f}  {found[section]['pfet'] * 1e6:9.1f}")
    for celsius, millivolts in SWEEP_POINTS:
        name = f"ratio_{celsius}c_{millivolts}mv"
        print(f"fs {celsius} C {millivolts / 1000:.1f} V, drain at VDD/2: ratio {found['fs'][name]:.3f}")
    return found


@pytest.mark.parametrize("section, device", sorted(EXPECTED))
def test_unit_current_matches_table(corners, section, device):
    measured = corners[section][device] * 1e6
    assert measured == pytest.approx(EXPECTED[section, device], rel=TOLERANCE)


def test_fs_is_slow_nmos_and_fast_pmos(corners):
    assert corners["fs"]["nfet"] < corners["tt"]["nfet"]
    assert corners["fs"]["pfet"] > corners["tt"]["pfet"]


@pytest.mark.parametrize("section", SECTIONS)
@pytest.mark.parametrize("device", DEVICES)
def test_supply_sweep_agrees_with_operating_point(corners, section, device):
    assert corners[section][f"{device}_dc"] == pytest.approx(corners[section][device], rel=1e-3)


def test_fs_ratio_is_least_at_125c_and_3v6(corners):
    ratios = {point: corners["fs"][f"ratio_{point[0]}c_{point[1]}mv"] for point in SWEEP_POINTS}
    assert min(ratios, key=ratios.get) == (125, 3600)
    assert ratios[125, 3600] == pytest.approx(LEAST_RATIO, rel=LEAST_RATIO_TOLERANCE)
