# Comparator bank layout

import os
import re
import sys

import pya

root = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
kit = os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/python'
sys.path += [kit, kit + '/pycell4klayout-api/source/python']
import sg13g2_pycell_lib  # noqa: E402,F401  registers SG13_dev

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = 'sg13g2'
layer = {name: layout.layer(number, datatype) for name, number, datatype in [
    ('activ', 1, 0), ('poly', 5, 0), ('cont', 6, 0), ('nwell', 31, 0),
    ('m1', 8, 0), ('v1', 19, 0), ('m2', 10, 0), ('v2', 29, 0), ('m3', 30, 0),
    ('v3', 49, 0), ('m4', 50, 0), ('v4', 66, 0), ('m5', 67, 0), ('tv1', 125, 0),
    ('tm1', 126, 0), ('m2_label', 10, 25), ('m3_label', 30, 25), ('m2_pin', 10, 2),
    ('m3_pin', 30, 2), ('psd', 14, 0)]}
pcells = {}


def um(value):
    return int(round(value * 1000))


def box(cell, name, x1, y1, x2, y2):
    cell.shapes(layer[name]).insert(pya.Box(um(min(x1, x2)), um(min(y1, y2)),
                                            um(max(x1, x2)), um(max(y1, y2))))


def square(cell, name, x, y, size):
    box(cell, name, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def pcell(kind, **params):
    key = (kind, tuple(sorted(params.items())))
    if key not in pcells:
        pcells[key] = layout.create_cell(kind, 'SG13_dev', params)
    return pcells[key]


def place(cell, child, x, y, rotation=0):
    cell.insert(pya.CellInstArray(child.cell_index(), pya.Trans(rotation, False, um(x), um(y))))


def shapes_of(child, name):
    return [s.bbox() for s in child.shapes(layer[name]).each() if s.is_box()]


# Via helpers
def via1(cell, x, y):
    square(cell, 'm1', x, y, 0.29)
    square(cell, 'v1', x, y, 0.19)
    square(cell, 'm2', x, y, 0.29)


def via2(cell, x, y):
    square(cell, 'm2', x, y, 0.29)
    square(cell, 'v2', x, y, 0.19)
    square(cell, 'm3', x, y, 0.29)


def via3(cell, x, y):
    square(cell, 'm3', x, y, 0.4)
    square(cell, 'v3', x, y, 0.19)
    square(cell, 'm4', x, y, 0.4)


def via4(cell, x, y):
    square(cell, 'm4', x, y, 0.4)
    square(cell, 'v4', x, y, 0.19)
    square(cell, 'm5', x, y, 0.4)


def tap(cell, x, y, implant):
    box(cell, 'activ', x, y, x + 1.0, y + 1.0)
    if implant:
        box(cell, 'psd', x - 0.03, y - 0.03, x + 1.03, y + 1.03)
    for dx in (0.33, 0.67):
        for dy in (0.33, 0.67):
            square(cell, 'cont', x + dx, y + dy, 0.16)
    box(cell, 'm1', x + 0.18, y + 0.18, x + 0.82, y + 0.82)


def label(cell, text, x, y, metal='m3'):
    square(cell, metal, x, y, 0.4)
    square(cell, metal + '_pin', x, y, 0.4)
    cell.shapes(layer[metal + '_label']).insert(pya.Text(text, pya.Trans(um(x), um(y))))


def read_devices(path):
    devices = {}
    for line in open(path):
        words = line.split()
        if words and re.match(r'XM\d+$', words[0]):
            params = dict(word.split('=') for word in words[6:])
            devices[words[0]] = dict(nets=words[1:5], model=words[5], w=params['w'],
                                     l=params['l'], ng=int(params['ng']))
    return devices


# StrongARM cell
# Every device has its own column. Its sources and drains rise (NMOS) or drop (PMOS) on
# Metal2 to one Metal3 track a net, and each gate gets a poly bar with one contact beside
# the device. The input pair is split into single fingers, interdigitated ABBAABBA between
# two grounded dummies, so both devices share one centroid.
def strongarm_cell():
    devices = read_devices(os.path.join(root, 'ip', 'strongarm.spice'))
    cell = layout.create_cell('strongarm')
    # Input fingers and dummies
    pair_w = float(devices['XM2']['w'][:-1]) / devices['XM2']['ng']
    pair_l = devices['XM2']['l']
    single = dict(model='sg13_lv_nmos', w=f'{pair_w:g}u', l=pair_l, ng=1)
    dummy = dict(single, nets=['vss', 'vss', 'vss', 'vss'])
    order = [('dummy_left', dummy)]
    for index, side in enumerate('ABBAABBA'):
        name = 'XM2' if side == 'A' else 'XM3'
        order.append((f'{name}_{index}', dict(single, nets=devices[name]['nets'])))
    order.append(('dummy_right', dummy))
    order += [(name, devices[name]) for name in
              ['XM20', 'XM21', 'XM1', 'XM4', 'XM5', 'XM12', 'XM14', 'XM16', 'XM18',
               'XM6', 'XM7', 'XM8', 'XM9', 'XM10', 'XM11', 'XM13', 'XM15', 'XM17', 'XM19']]

    # Rows and tracks
    fingers = [(float(d['w'][:-1]) / d['ng'], d['model']) for _, d in order]
    nmos_top = max(w for w, model in fingers if model.endswith('nmos'))
    pmos_height = max(w for w, model in fingers if model.endswith('pmos'))
    # The two sides of each differential pair are nested about the input pair, so that
    # every track of one side has the mirror neighbours of its partner, and the supply
    # tracks keep the inputs off the dn and dp tracks. clk has a track at each edge, one
    # for the NMOS and one for the PMOS precharge gates. A single clk track in the middle
    # moved the extracted trip of comparator 4 by 12.5 mV, and inputs next to dn and dp
    # moved comparator 0 by another 4 mV.
    nets = ['clk', 'tail', 'outn', 'bn', 'xn', 'dn', 'vss', 'inp', 'inn', 'vin', 'dp', 'xp',
            'bp', 'outp', 'clk_top']
    partner = {'inp': 'inn', 'dn': 'dp', 'xn': 'xp', 'bn': 'bp', 'outn': 'outp'}
    partner.update({b: a for a, b in partner.items()})
    track_y = {net: nmos_top + 1.2 + 1.2 * index for index, net in enumerate(nets)}
    pmos_y = track_y['clk_top'] + 1.3
    cell_top = pmos_y + pmos_height + 2.0
    stubs = {net: [] for net in nets}

    # Substrate and well taps
    # A tap column every 12 um keeps every diffusion within the 20 um latch-up distance.
    def taps(x):
        tap(cell, x, 0.5, True)
        via1(cell, x + 0.5, 1.0)
        stubs['vss'].append((x + 0.5, 1.0, 'n'))
        tap(cell, x, pmos_y + 0.2, False)
        via1(cell, x + 0.5, pmos_y + 0.7)
        stubs['vin'].append((x + 0.5, pmos_y + 0.7, 'p'))
        return x + 1.6

    x = taps(0.6)
    last_taps = x

    # Exits of the inputs, downwards
    exits = {}
    for net in ['inp', 'inn']:
        exits[net] = x
        stubs[net].append((x, -2.0, 'n'))
        x += 2.0

    for name, device in order:
        if x - last_taps > 12.0:
            x = last_taps = taps(x)
        drain, gate, source, _ = device['nets']
        pmos = device['model'].endswith('pmos')
        child = pcell('pmos' if pmos else 'nmos', w=device['w'], l=device['l'],
                      ng=str(device['ng']))
        base = pmos_y if pmos else 0.0
        place(cell, child, x, base)
        active = shapes_of(child, 'activ')
        right = max(b.right for b in active) / 1000
        top = max(b.top for b in active) / 1000
        strips = sorted({(b.left + b.right) / 2000 for b in shapes_of(child, 'm1')
                         if b.height() > b.width()})
        gates = sorted({(b.left, b.right) for b in shapes_of(child, 'poly')})

        # Source and drain strips alternate, source first
        for index, strip in enumerate(strips):
            net = source if index % 2 == 0 else drain
            y = base + (0.155 if pmos else top - 0.155)
            via1(cell, x + strip, y)
            stubs[net].append((x + strip, y, 'p' if pmos else 'n'))

        # Poly bar and gate contact
        bar_y = base - 0.25 if pmos else top + 0.25
        contact_x = x + right + 0.4
        box(cell, 'poly', x + gates[0][0] / 1000, bar_y - 0.15, contact_x + 0.15, bar_y + 0.15)
        for left, right_edge in gates:
            box(cell, 'poly', x + left / 1000, bar_y, x + right_edge / 1000,
                base if pmos else top)
        square(cell, 'cont', contact_x, bar_y, 0.16)
        box(cell, 'm1', contact_x - 0.145, bar_y - 0.2, contact_x + 0.145, bar_y + 0.2)
        via1(cell, contact_x, bar_y)
        gate_net = 'clk_top' if gate == 'clk' and pmos else gate
        stubs[gate_net].append((contact_x, bar_y, 'p' if pmos else 'n'))
        x = contact_x + 0.65

    # Exits of the outputs, upwards
    for net in ['outp', 'outn']:
        exits[net] = x
        stubs[net].append((x, cell_top, 'p'))
        x += 0.8
    x = taps(x)
    width = x + 0.4

    # Metal2 stubs and Metal3 tracks
    # A stub of a pair runs on to the farther of the two tracks of its pair, so that both
    # sides cross the same tracks. Stubs cut at their own track left dp 3 fF heavier
    # than dn.
    for net, points in stubs.items():
        y_track = track_y[net]
        for stub_x, stub_y, side in points:
            y_end = y_track
            if net in partner:
                pair_y = (y_track, track_y[partner[net]])
                y_end = max(pair_y) if side == 'n' else min(pair_y)
            box(cell, 'm2', stub_x - 0.14, stub_y, stub_x + 0.14, y_end)
            via2(cell, stub_x, y_track)
        if net in ('vss', 'vin', 'clk', 'clk_top'):
            left, right = 0.0, width
        else:
            # Both tracks of a pair span the same length
            xs = [p[0] for p in points + stubs.get(partner.get(net), [])]
            left, right = min(xs) - 0.155, max(xs) + 0.155
        box(cell, 'm3', left, y_track - 0.15, right, y_track + 0.15)

    # Join the two clk tracks on Metal4 at the right edge
    via3(cell, width - 0.3, track_y['clk'])
    via3(cell, width - 0.3, track_y['clk_top'])
    box(cell, 'm4', width - 0.45, track_y['clk'], width - 0.15, track_y['clk_top'])

    box(cell, 'nwell', 0.0, pmos_y - 0.8, width, pmos_y + pmos_height + 1.0)
    return cell, width, exits, track_y, cell_top


def read_ladder(path):
    parts = []
    for line in open(path):
        words = line.split()
        if words and words[0][:2] in ('XR', 'XA', 'XC'):
            params = dict(word.split('=') for word in words[4:] if '=' in word)
            parts.append(dict(name=words[0], nets=words[1:3], **params))
    return parts


def chain(segments, low):
    ordered = []
    while len(ordered) < len(segments):
        segment = next(s for s in segments if s['nets'][1] == low)
        ordered.append(segment)
        low = segment['nets'][0]
    return ordered


strongarm, pitch, exits, track_y, cell_top = strongarm_cell()
bank = layout.create_cell('comparator_bank')
ladder = read_ladder(os.path.join(root, 'ip', 'ladder.spice'))
arms = {part['nets'][1]: part for part in ladder if part['name'].startswith('XA')}
columns = {}
vss_risers = []

# Comparators in a row
# The clk, vin and vss tracks of neighbouring cells abut, so they form the clock spine
# and the supply rails along the row.
for index in range(8):
    x0 = index * pitch
    place(bank, strongarm, x0, 0.0)
    columns[f'sp{index}'] = x0 + exits['inp']
    columns[f'sn{index}'] = x0 + exits['inn']
    for net in ['outp', 'outn']:
        label(bank, f'{net}{index}', x0 + exits[net], cell_top - 0.2, 'm2')

# Arm capacitors beside their comparator
# The positive input's capacitor sits left of its column and the negative one's right of
# its own, with the two top-plate stacks at different heights for TopMetal1 spacing.
arm_cap = next(part for part in ladder if part['name'].startswith('XC'))
cap_size = float(arm_cap['w'][:-1])
cap_y = -4.0 - cap_size
cap = pcell('cmim', w=arm_cap['w'], l=arm_cap['l'])
for index in range(8):
    for net, side, stack_y in [(f'sp{index}', -1, cap_y + 0.75 * cap_size),
                               (f'sn{index}', 1, cap_y + 0.25 * cap_size)]:
        column = columns[net]
        cap_x = column - cap_size - 2.0 if side < 0 else column + 2.0
        place(bank, cap, cap_x, cap_y)
        # The strap runs 1 um onto the top plate, whose TopMetal1 the PCell insets
        # at some sizes.
        box(bank, 'tm1', column, stack_y - 0.82, cap_x + (cap_size - 1.0 if side < 0 else 1.0),
            stack_y + 0.82)
        square(bank, 'tm1', column, stack_y, 1.64)
        square(bank, 'tv1', column, stack_y, 0.42)
        square(bank, 'm5', column, stack_y, 0.62)
        via4(bank, column, stack_y)
        via3(bank, column, stack_y)
        via2(bank, column, stack_y)
        riser = cap_x + cap_size / 2
        via4(bank, riser, cap_y - 0.3)
        vss_risers.append((riser, cap_y - 0.3))

# Tap arms below the capacitors, tops aligned
arm_top = cap_y - 2.0
arm_feet = {}
for net, column in columns.items():
    arm = arms[net]
    length = float(arm['l'][:-1])
    width = float(arm['w'][:-1])
    place(bank, pcell('rppd', w=arm['w'], l=arm['l']), column - width / 2, arm_top - length)
    via1(bank, column, arm_top + 0.28)
    box(bank, 'm2', column - 0.15, arm_top + 0.28, column + 0.15, -2.0)
    via1(bank, column, arm_top - length - 0.28)
    arm_feet[net] = (column, arm_top - length - 0.28, arm['nets'][0])

# Strings side by side, segment by segment
# Each string runs left to right from vss. The vout string lies above the vref string
# and every segment sits directly over its twin, so both see the same gradient.
tap_nets = sorted({foot[2] for foot in arm_feet.values()}) + ['vss']
channel_y = {net: arm_top - 15.0 - 0.6 * index for index, net in enumerate(tap_nets)}
strings = {prefix: chain([p for p in ladder if p['name'].startswith('XR' + prefix)], 'vss')
           for prefix in 'or'}
widths = {prefix: float(segments[0]['w'][:-1]) for prefix, segments in strings.items()}
string_y = {'o': min(channel_y.values()) - 1.5}
string_y['r'] = string_y['o'] - widths['o'] - 1.5
gap = 1.3
lengths = [float(segment['l'][:-1]) + 0.86 + gap for segment in strings['o']]

# Centre the tapped upper part of the strings between comparators 3 and 4, so that no tap
# stub meets an arm's foot in the channel.
string_x0 = (columns['sn3'] + columns['sp4'] - lengths[0] - sum(lengths)) / 2
taps = {net: [] for net in tap_nets}
for prefix, segments in strings.items():
    x = string_x0
    y = string_y[prefix]
    width = widths[prefix]
    for number, segment in enumerate(segments):
        length = float(segment['l'][:-1])
        place(bank, pcell('rppd', w=segment['w'], l=segment['l']), x + 0.43, y, 3)
        if number == 0:
            box(bank, 'm1', x, y - width / 2 - 0.3, x + 0.3, y - width / 2 + 0.3)
        x_end = x + 0.43 + length + 0.43
        upper = segment['nets'][0]
        if number + 1 < len(segments):
            box(bank, 'm1', x_end - 0.3, y - width / 2 - 0.3, x_end + gap + 0.3,
                y - width / 2 + 0.3)
            tap_x = x_end + gap / 2 + (-0.35 if prefix == 'o' else 0.35)
            if upper in taps:
                via1(bank, tap_x, y - width / 2)
                taps[upper].append((tap_x, y - width / 2))
            x = x_end + gap
        else:
            via1(bank, x_end - 0.15, y - width / 2)
            label(bank, upper, x_end - 0.15, y - width / 2, 'm2')

# Ground both strings at their left heads
heads = {prefix: string_y[prefix] - widths[prefix] / 2 for prefix in 'or'}
box(bank, 'm1', string_x0, heads['r'], string_x0 + 0.3, heads['o'])
via1(bank, string_x0 + 0.15, heads['o'] + 0.6)
taps['vss'].append((string_x0 + 0.15, heads['o'] + 0.6))

# Tap channel
for net, column_y in channel_y.items():
    points = taps[net] + [(foot[0], foot[1]) for foot in arm_feet.values() if foot[2] == net]
    for stub_x, stub_y in points:
        box(bank, 'm2', stub_x - 0.15, stub_y, stub_x + 0.15, column_y)
        via2(bank, stub_x, column_y)
    xs = [point[0] for point in points]
    if net == 'vss':
        xs.append(1.0)
    box(bank, 'm3', min(xs) - 0.155, column_y - 0.15, max(xs) + 0.155, column_y + 0.15)

# Ground risers on Metal4
vss_risers.append((1.0, channel_y['vss']))
box(bank, 'm3', min(r[0] for r in vss_risers) - 0.155, track_y['vss'] - 0.15, 0.0,
    track_y['vss'] + 0.15)
for riser_x, riser_y in vss_risers:
    if riser_y == channel_y['vss']:
        via3(bank, riser_x, riser_y)
    box(bank, 'm4', riser_x - 0.15, riser_y, riser_x + 0.15, track_y['vss'])
    via3(bank, riser_x, track_y['vss'])

# Supply and clock ports
# The clk label stands clear of the vss label and riser below it, for Metal3 spacing.
ports_x = {'clk': 2.0, 'vin': 0.3, 'vss': 0.3}
for net in ['clk', 'vin', 'vss']:
    label(bank, net, ports_x[net], track_y[net])

os.makedirs(os.path.join(root, 'build', 'layout'), exist_ok=True)
bank.write(os.path.join(root, 'build', 'layout', 'comparator_bank.gds'))
print('wrote build/layout/comparator_bank.gds')


# Write the StrongARM alone with its own labels, for a check of that cell
for net in ['clk', 'vin', 'vss']:
    label(strongarm, net, ports_x[net], track_y[net])
for net in ['inp', 'inn']:
    label(strongarm, net, exits[net], -1.8, 'm2')
for net in ['outp', 'outn']:
    label(strongarm, net, exits[net], cell_top - 0.2, 'm2')
strongarm.write(os.path.join(root, 'build', 'layout', 'strongarm.gds'))

# Render the bank for the documentation, when asked with --png FILE
if '--png' in sys.argv:
    picture = sys.argv[sys.argv.index('--png') + 1]
    view = pya.LayoutView()
    view.set_config('background-color', '#ffffff')
    view.load_layout(os.path.join(root, 'build', 'layout', 'comparator_bank.gds'), False)
    view.load_layer_props(os.environ['PDK_ROOT'] + '/ihp-sg13g2/libs.tech/klayout/tech/sg13g2.lyp')
    view.max_hier()
    view.zoom_fit()
    view.save_image_with_options(picture, 1600, 360, 0, 0, 0, pya.DBox(), False)
    print(f'wrote {picture}')
