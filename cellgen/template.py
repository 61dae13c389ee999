# ----------------------------------------------------------------------------
# template.py  cell template computed from the rule table
# ----------------------------------------------------------------------------

from dataclasses import dataclass

from cellgen.rules import RuleError

# ---------------------------------------------------------------- fixed values
# Height, site and rail width follow sg13g2_stdcell so that 1.2 V and 3.3 V
# rows share one placement grid. All lengths in this module are in nm.
CELL_HEIGHT = 3780
SITE_WIDTH  = 480
RAIL_WIDTH  = 440
SITE_NAME   = "HVSite"

# The substrate tie of a sg13g2_stdcell row reaches this far past the shared
# VSS edge. It is a property of the neighbouring library, not a rule.
KIT_ROW_TIE_REACH = 150

# Share of the device budget given to the pFET row; the hv pFET carries about
# half the current of an hv nFET of the same width.
PFET_SHARE = 0.65

# hv_tap is two sites wide, the least that holds a contacted tie.
TAP_SITES = 2


@dataclass(frozen=True)
class Template:
    grid:              int
    height:            int
    site:              int
    rail_width:        int
    m1_pitch:          int
    m2_pitch:          int
    m1_tracks:         tuple
    gate_length:       int
    tgo_bottom:        int
    n_diff_bottom:     int
    n_diff_top:        int
    well_edge:         int
    psd_edge:          int
    p_diff_bottom:     int
    p_diff_top:        int
    device_budget:     int
    nwell_top:         int
    psd_top:           int
    psd_band_bottom:   int
    nwell_tie_top:     int
    tgo_top:           int
    side_activ:        int
    side_poly:         int
    side_metal:        int
    side_nwell:        int
    side_tgo:          int
    side_psd:          int
    contact_to_gate:   int
    gate_to_gate:      int
    activ_past_contact: int
    diffusion_break:   int
    edge_to_contact:   int
    contact:           int
    contact_pitch:     int
    gate_extension:    int
    poly_pad:          int
    gate_contact_to_activ: int
    wire:              int
    contact_endcap:    int
    via:               int
    via_m1_side:       int
    via_m1_end:        int
    via_m2_side:       int
    via_m2_end:        int
    m1_space:          int
    m2_width:          int
    m2_space:          int
    m2_end:            int
    m2_area:           int
    m1_area:           int
    via_space:         int
    poly_space:        int
    split_offset:      int
    psd_space:         int
    psd_over_tie:      int
    tap_width:         int
    tie_inset:         int
    tie_reach:         int
    widest_cell:       int


def snap_up(value, grid):
    return -(-value // grid) * grid


def snap_down(value, grid):
    return (value // grid) * grid


def make_template(rules):
    nm   = rules.nm
    grid = nm("grid")

    # ------------------------------------------------------------ VSS edge
    # Half of TGO.e to a flipped 3.3 V row, TGO.b to a kit row's substrate tie.
    tgo_bottom    = snap_up(max(nm("TGO_e") // 2, KIT_ROW_TIE_REACH + nm("TGO_b")), grid)
    tgo_over_gate = max(nm("TGO_a"), nm("TGO_c"))
    n_diff_bottom = tgo_bottom + tgo_over_gate

    # ------------------------------------------------------------ VDD edge
    tgo_top    = CELL_HEIGHT
    p_diff_top = tgo_top - tgo_over_gate
    nwell_top  = p_diff_top + nm("NW_c1")
    psd_top    = p_diff_top + nm("pSD_i1")

    # ------------------------------------------------------------ device rows
    well_gap      = nm("NW_d1") + nm("NW_c1")
    device_budget = p_diff_top - n_diff_bottom - well_gap
    if device_budget < 2 * nm("Act_a"):
        raise RuleError(f"no room for devices: budget {device_budget} nm")
    p_width    = snap_down(int(device_budget * PFET_SHARE), grid)
    n_diff_top = n_diff_bottom + device_budget - p_width
    well_edge  = n_diff_top + nm("NW_d1")
    p_diff_bottom = well_edge + nm("NW_c1")

    # pSD edge at the well edge, if pSD.j1 and pSD.i1 both hold there
    psd_edge = well_edge
    if psd_edge - n_diff_top < nm("pSD_j1") or p_diff_bottom - psd_edge < nm("pSD_i1"):
        raise RuleError("pSD.j1 or pSD.i1 fails at the well edge")

    # ------------------------------------------------------------ pSD band at the VDD edge
    # Every cell carries pSD across its width from the band bottom to the pSD
    # top, so two rows that share the VDD rail meet in one unbroken band.
    nwell_tie_top   = min(p_diff_top, nwell_top - nm("NW_e1"))
    psd_band_bottom = nwell_tie_top + nm("pSD_d1")
    if psd_top - psd_band_bottom < nm("pSD_a"):
        raise RuleError(f"pSD.a fails in the VDD band: {psd_top - psd_band_bottom} nm")

    # ------------------------------------------------------------ side edges
    side_activ = snap_up(nm("Act_b") // 2 + nm("Act_b") % 2, grid)
    side_poly  = snap_up(-(-nm("Gat_b") // 2), grid)
    side_metal = snap_up(-(-nm("M1_b") // 2), grid)
    side_nwell = snap_up(nm("NW_c1") - side_activ, grid)
    side_tgo   = snap_up(nm("TGO_a") - side_activ, grid)
    side_psd   = snap_up(nm("pSD_c") - side_activ, grid)

    # ------------------------------------------------------------ columns
    gate_length     = max(nm("Gat_a3"), nm("Gat_a4"))
    contact_to_gate = snap_up(-(-gate_length // 2) + nm("Cnt_f") + nm("Cnt_a") // 2, grid)
    gate_to_gate    = gate_length + max(nm("Gat_b"), nm("Gat_b1"))
    activ_past      = nm("Cnt_a") // 2 + nm("Cnt_c")
    diffusion_break = 2 * activ_past + nm("Act_b")
    edge_to_contact = max(side_activ + activ_past, side_metal + nm("Cnt_a") // 2)

    # ------------------------------------------------------------ tracks
    m1_pitch = nm("Metal1_pitch")
    m2_pitch = nm("Metal2_pitch")
    wire     = nm("M1_a")
    rail_top = RAIL_WIDTH // 2
    tracks   = tuple(y for y in range(0, CELL_HEIGHT + 1, m1_pitch)
                     if y - wire // 2 - rail_top >= nm("M1_b")
                     and CELL_HEIGHT - rail_top - (y + wire // 2) >= nm("M1_b"))

    # ------------------------------------------------------------ Metal2 and split gates
    # A Metal2 wire between neighbouring Metal1 tracks must still meet Mn.d
    # (an area in um2), so its ends reach past the Via1 by more than Vn.c1.
    via        = nm("V1_a")
    m2_area    = int(round(rules["Mn_d"] * 1e6))
    m2_length  = -(-m2_area // nm("Mn_a"))
    m2_end     = snap_up(max(via // 2 + nm("Vn_c1"), -(-(m2_length - m1_pitch) // 2)), grid)
    poly_pad   = nm("Cnt_a") + 2 * nm("Cnt_d")
    split_step = poly_pad + nm("Gat_b")
    split_offset = max(0, split_step - m1_pitch)

    # ------------------------------------------------------------ taps
    # pSD.b / 2 from each side edge of hv_tap, then the pSD enclosure of the tie
    psd_over_tie = max(nm("pSD_c1"), nm("pSD_d1"))
    tie_inset    = snap_up(-(-nm("pSD_b") // 2), grid) + psd_over_tie
    tap_width    = TAP_SITES * SITE_WIDTH
    tie_reach    = min(nm("LU_a"), nm("LU_b"))

    # ------------------------------------------------------------ widest cell
    # A cell between two abutting taps keeps its middle within LU.a and LU.b
    # of the tie on either side.
    widest_cell = snap_down(2 * (tie_reach - tie_inset), SITE_WIDTH)

    return Template(
        grid=grid, height=CELL_HEIGHT, site=SITE_WIDTH, rail_width=RAIL_WIDTH,
        m1_pitch=m1_pitch, m2_pitch=m2_pitch, m1_tracks=tracks,
        gate_length=gate_length,
        tgo_bottom=tgo_bottom, n_diff_bottom=n_diff_bottom, n_diff_top=n_diff_top,
        well_edge=well_edge, psd_edge=psd_edge,
        p_diff_bottom=p_diff_bottom, p_diff_top=p_diff_top,
        device_budget=device_budget,
        nwell_top=nwell_top, psd_top=psd_top, tgo_top=tgo_top,
        psd_band_bottom=psd_band_bottom, nwell_tie_top=nwell_tie_top,
        side_activ=side_activ, side_poly=side_poly, side_metal=side_metal,
        side_nwell=side_nwell, side_tgo=side_tgo, side_psd=side_psd,
        contact_to_gate=contact_to_gate, gate_to_gate=gate_to_gate,
        activ_past_contact=activ_past, diffusion_break=diffusion_break,
        edge_to_contact=edge_to_contact,
        contact=nm("Cnt_a"),
        contact_pitch=nm("Cnt_a") + nm("Cnt_b"),
        gate_extension=nm("Gat_c"),
        poly_pad=poly_pad,
        gate_contact_to_activ=nm("Cnt_e") + nm("Cnt_a") // 2,
        wire=wire, contact_endcap=nm("M1_c1"),
        via=nm("V1_a"), via_m1_side=nm("V1_c"), via_m1_end=nm("V1_c1"),
        via_m2_side=nm("Mn_c"), via_m2_end=nm("Vn_c1"),
        m1_space=nm("M1_b"), m2_width=nm("Mn_a"), m2_space=nm("Mn_b"),
        m2_end=m2_end, m2_area=m2_area, m1_area=int(round(rules["M1_d"] * 1e6)),
        via_space=nm("V1_b"), poly_space=nm("Gat_b"),
        split_offset=split_offset,
        psd_space=nm("pSD_b"), psd_over_tie=psd_over_tie,
        tap_width=tap_width, tie_inset=tie_inset, tie_reach=tie_reach,
        widest_cell=widest_cell,
    )


# ---------------------------------------------------------------- device rows
def row_span(template, row, w):
    if row == "n":
        return template.n_diff_bottom, template.n_diff_bottom + w
    top = min(template.p_diff_top, narrow_top(template, w))
    return top - w, top


def narrow_top(template, w):
    """Highest top of a pFET w wide whose contact keeps M1.b from the VDD
    rail. A pFET narrower than that allows is set down by the shortfall."""
    t = template
    margin = t.activ_past_contact - t.contact // 2
    return snap_down(signal_ceiling(t, "p") - t.contact_endcap - t.contact - margin + w, t.grid)


def signal_ceiling(template, row):
    """Top of a signal strip's Metal1 in a row, M1.b below the VDD rail."""
    t = template
    return t.height - t.rail_width // 2 - t.m1_space if row == "p" else None


def signal_floor(template, row):
    """Bottom of a signal strip's Metal1 in a row, M1.b above the VSS rail."""
    t = template
    return t.rail_width // 2 + t.m1_space if row == "n" else None


# ---------------------------------------------------------------- tap distance
def tapcell_distance(template):
    """tapcell's -distance d in nm: two ties that far apart, plus the one site
    by which tapcell may move a tap, still reach every point between them."""
    t = template
    tie_width = t.tap_width - 2 * t.tie_inset
    return snap_down(2 * t.tie_reach + tie_width - t.site, t.site)


def tap_room(template):
    """The widest run of cells between two taps of a block's row: tapcell
    moves a tap by one site to close a one-site gap at a row end, so two taps
    of one well can stand d plus one site apart."""
    t = template
    return tapcell_distance(t) + t.site - t.tap_width


def tap_distance(template, widest_diffusion):
    """Return the -distance of OpenROAD's tapcell in nm, on the site grid.

    The width of a diffusion run does not set d, because the kit's latch-up
    checks grow every tie and merge the results. The widest run must still
    fit between two taps of a boundary row.
    """
    t = template
    distance = tapcell_distance(t)

    # boundary rows take a tap every tap width x floor(d / tap width)
    boundary_pitch = snap_down(distance, t.tap_width)
    room = boundary_pitch - t.tap_width
    if widest_diffusion + 2 * t.side_activ > room:
        raise RuleError(f"a diffusion run of {widest_diffusion} nm does not fit between "
                        f"two taps of a boundary row ({room} nm at d = {distance} nm)")
    return distance
