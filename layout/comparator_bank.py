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
    ('m3_pin', 30, 2), ('m5_label', 67, 25), ('m5_pin', 67, 2), ('psd', 14, 0)]}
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
    order += [(name, devices[name]) for name in ['XM20', 'XM21', 'XM1']]

    # Latch and buffers, the p side mirrored about the centre tap
    # Every n-side device has its p-side twin drawn mirrored at the same distance from the
    # centre, so each net of a pair sees its partner's surroundings. With the twins side by
    # side a fraction of a femtofarad more on xn than on xp moved the extracted trip by
    # several millivolts.
    n_side = ['XM15', 'XM14', 'XM13', 'XM12', 'XM8', 'XM10', 'XM6', 'XM4']
    twin = dict(zip(n_side, ['XM19', 'XM18', 'XM17', 'XM16', 'XM9', 'XM11', 'XM7', 'XM5']))
    mirrored = set(twin.values())
    order += [('taps', None), ('exit', 'outn')] + [(name, devices[name]) for name in n_side]
    order += [('centre', None)] + [(twin[name], devices[twin[name]]) for name in reversed(n_side)]
    order += [('exit', 'outp'), ('taps', None)]

    # Rows and tracks
    fingers = [(float(d['w'][:-1]) / d['ng'], d['model']) for _, d in order if isinstance(d, dict)]
    nmos_top = max(w for w, model in fingers if model.endswith('nmos'))
    pmos_height = max(w for w, model in fingers if model.endswith('pmos'))
    # The two tracks of each differential pair are neighbours, with a supply track on
    # either side, so that both sides of a pair see the same surroundings and the stubs
    # stay short. Nesting the pairs about the input pair had put up to 13 um of extra stub
    # on every regenerating and output node, and neighbouring pairs without a shield
    # between them moved the extracted thresholds by several millivolts. Nets that serve
    # mostly NMOS lie low and those that serve mostly PMOS high. clk has a track at each
    # edge, the upper one for the PMOS precharge gates, and the extra supply tracks are
    # joined to their own net at the right edge. A single clk track in the middle moved
    # the extracted trip of comparator 4 by 12.5 mV.
    nets = ['clk', 'tail', 'vss', 'dn', 'dp', 'vss_mid', 'xn', 'xp', 'vin_mid', 'outn', 'bn',
            'bp', 'outp', 'vin_top', 'clk_top']
    joined = {'vin_top': ['vin_mid'], 'vss': ['vss_mid']}
    partner = {'inp': 'inn', 'dn': 'dp', 'xn': 'xp', 'bn': 'bp', 'outn': 'outp'}
    partner.update({b: a for a, b in partner.items()})
    track_y = {net: nmos_top + 1.2 + 0.9 * index for index, net in enumerate(nets)}

    # Input tracks below the NMOS row
    # The input gates are contacted below their devices and the inputs run under the row
    # between two ground tracks, away from the dn and dp stubs above. With the inputs in
    # the channel every input coupled about 4.5 fF to its own drain, and the kick of dn and
    # dp at every decision slowed what the comparators see of vout.
    exit_y = -4.0
    track_y.update({'vss_low': -0.9, 'inp': -1.8, 'inn': -2.7, 'vss_base': -3.6})
    pmos_y = track_y['clk_top'] + 1.3
    cell_top = pmos_y + pmos_height + 2.0
    stubs = {net: [] for net in track_y}

    # Substrate and well taps
    # A tap column every 12 um keeps every diffusion within the 20 um latch-up distance.
    def taps(x):
        tap(cell, x, 0.5, True)
        via1(cell, x + 0.5, 1.0)
        stubs['vss'].append((x + 0.5, 1.0, 'n'))
        tap(cell, x, pmos_y + 0.2, False)
        via1(cell, x + 0.5, pmos_y + 0.7)
        stubs['vin_top'].append((x + 0.5, pmos_y + 0.7, 'p'))
        return x + 1.6

    x = taps(0.6)
    last_taps = x
    for net in ['vss_low', 'vss_base']:
        stubs[net].append((1.1, 1.0, 'b'))

    # Exits of the inputs, downwards
    exits = {}
    for net in ['inp', 'inn']:
        exits[net] = x
        stubs[net].append((x, exit_y, 'n'))
        x += 2.0

    # The p side is laid out as the mirror image of the n side. There x is the right edge
    # of what is already placed, and an element of length L puts what the n side puts at
    # x + d at x + L - d.
    flip = False
    for name, device in order:
        if name in ('taps', 'centre'):
            tap_x = x + 0.6 if flip else x
            taps(tap_x)
            x = tap_x + 1.0 if name == 'centre' else x + 1.6
            if name == 'centre':
                flip = True
                centre_x = tap_x + 0.5
            continue
        if name == 'exit':
            exits[device] = x + (0.8 if flip else 0.4)
            stubs[device].append((exits[device], cell_top, 'p'))
            x += 1.2
            continue
        if name not in twin and name not in mirrored and x - last_taps > 12.0:
            x = last_taps = taps(x)
        drain, gate, source, _ = device['nets']
        pmos = device['model'].endswith('pmos')
        child = pcell('pmos' if pmos else 'nmos', w=device['w'], l=device['l'],
                      ng=str(device['ng']))
        base = pmos_y if pmos else 0.0
        active = shapes_of(child, 'activ')
        right = max(b.right for b in active) / 1000
        top = max(b.top for b in active) / 1000
        strips = sorted({(b.left + b.right) / 2000 for b in shapes_of(child, 'm1')
                         if b.height() > b.width()})
        gates = sorted({(b.left, b.right) for b in shapes_of(child, 'poly')})
        length = right + 1.05
        if flip:
            origin = x + length
            cell.insert(pya.CellInstArray(child.cell_index(),
                                          pya.Trans(2, True, um(origin), um(base))))
            contact_x = x + 0.65
        else:
            origin = x
            place(cell, child, x, base)
            contact_x = x + right + 0.4
        sign = -1 if flip else 1

        # Source and drain strips alternate, source first
        for index, strip in enumerate(strips):
            net = source if index % 2 == 0 else drain
            if pmos and net == 'vin':
                net = 'vin_top'
            y = base + (0.155 if pmos else top - 0.155)
            via1(cell, origin + sign * strip, y)
            stubs[net].append((origin + sign * strip, y, 'p' if pmos else 'n'))

        # Poly bar and gate contact, below the device for PMOS and input gates
        below = pmos or gate in ('inp', 'inn')
        bar_y = base - 0.25 if below else top + 0.25
        box(cell, 'poly', origin + sign * gates[0][0] / 1000, bar_y - 0.15,
            contact_x + sign * 0.15, bar_y + 0.15)
        for left, right_edge in gates:
            box(cell, 'poly', origin + sign * left / 1000, bar_y,
                origin + sign * right_edge / 1000, base if below else top)
        square(cell, 'cont', contact_x, bar_y, 0.16)
        box(cell, 'm1', contact_x - 0.145, bar_y - 0.2, contact_x + 0.145, bar_y + 0.2)
        via1(cell, contact_x, bar_y)
        gate_net = 'clk_top' if gate == 'clk' and pmos else gate
        stubs[gate_net].append((contact_x, bar_y, 'p' if pmos else 'b' if below else 'n'))
        x += length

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
        if net in ('clk', 'clk_top'):
            xs = [p[0] for p in points]
            left, right = min(xs) - 0.155, max(xs) + 0.155
        elif net in ('vss_low', 'vss_base'):
            xs = [p[0] for p in points + stubs['inp'] + stubs['inn']]
            left, right = min(xs) - 0.155, max(xs) + 0.155
        elif net in joined or any(net in extra for extra in joined.values()):
            left, right = 0.0, width
        else:
            # Both tracks of a pair span the same length
            xs = [p[0] for p in points + stubs.get(partner.get(net), [])]
            left, right = min(xs) - 0.155, max(xs) + 0.155
        box(cell, 'm3', left, y_track - 0.15, right, y_track + 0.15)

    # Clock spine on Metal5
    # The spine runs the whole row above the lower clk track, and the two clk tracks serve
    # only their own stubs. Two full-width Metal3 clk tracks between signal and supply
    # tracks had carried about 200 fF of the bank's wiring.
    spine_y = track_y['clk']
    box(cell, 'm5', 0.0, spine_y - 0.15, width, spine_y + 0.15)
    clk_xs = [p[0] for p in stubs['clk']]
    lower_x = (min(clk_xs) + max(clk_xs)) / 2
    via3(cell, lower_x, spine_y)
    via4(cell, lower_x, spine_y)
    via3(cell, centre_x, track_y['clk_top'])
    box(cell, 'm4', centre_x - 0.15, spine_y, centre_x + 0.15, track_y['clk_top'])
    via4(cell, centre_x, spine_y)

    # Join the extra supply tracks to their own net on Metal4 at the right edge
    for net, join_x in [('vin_top', width - 1.0), ('vss', width - 1.7)]:
        ys = [track_y[track] for track in [net] + joined[net]]
        for y in ys:
            via3(cell, join_x, y)
        box(cell, 'm4', join_x - 0.15, min(ys), join_x + 0.15, max(ys))

    box(cell, 'nwell', 0.0, pmos_y - 0.8, width, pmos_y + pmos_height + 1.0)
    return cell, width, exits, track_y, cell_top, exit_y


def read_ladder(path):
    parts = []
    for line in open(path):
        words = line.split()
        if words and words[0][:2] in ('XR', 'XT', 'XA', 'XC'):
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


strongarm, pitch, exits, track_y, cell_top, exit_y = strongarm_cell()
bank = layout.create_cell('comparator_bank')
ladder = read_ladder(os.path.join(root, 'ip', 'ladder.spice'))
arms = {part['nets'][1]: part for part in ladder if part['name'].startswith('XA')}
columns = {}
vss_risers = []

# Comparators in a row
# The Metal5 clk spine and the supply tracks of neighbouring cells abut, so they run
# along the whole row.
for index in range(8):
    x0 = index * pitch
    place(bank, strongarm, x0, 0.0)
    columns[f'sp{index}'] = x0 + exits['inp']
    columns[f'sn{index}'] = x0 + exits['inn']
    for net in ['outp', 'outn']:
        label(bank, f'{net}{index}', x0 + exits[net], cell_top - 0.2, 'm2')

# Arm capacitors beside their comparator
# The positive input's capacitor sits left of its column and the negative one's right of
# its own, one row lower, so that the two TopMetal1 stacks keep their spacing.
arm_cap = next(part for part in ladder if part['name'].startswith('XC'))
cap_size = float(arm_cap['w'][:-1])
cap_top = exit_y - 1.0
cap = pcell('cmim', w=arm_cap['w'], l=arm_cap['l'])
for index in range(8):
    for net, side, cap_y in [(f'sp{index}', -1, cap_top - cap_size),
                             (f'sn{index}', 1, cap_top - 2 * cap_size - 2.0)]:
        column = columns[net]
        centre = column + side * 7.0
        cap_x = centre - cap_size / 2
        stack_y = cap_y + cap_size / 2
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
        via4(bank, centre, cap_y - 0.3)
        vss_risers.append((centre, cap_y - 0.3))

# Tap arms below the capacitors, tops aligned
arm_top = cap_top - 2 * cap_size - 4.0
arm_feet = {}
for net, column in columns.items():
    arm = arms[net]
    length = float(arm['l'][:-1])
    width = float(arm['w'][:-1])
    place(bank, pcell('rppd', w=arm['w'], l=arm['l']), column - width / 2, arm_top - length)
    via1(bank, column, arm_top + 0.28)
    box(bank, 'm2', column - 0.15, arm_top + 0.28, column + 0.15, exit_y)

    # Name the input in the extraction, for the benches that probe it
    label(bank, net, column, exit_y - 0.5, 'm2')
    via1(bank, column, arm_top - length - 0.28)
    arm_feet[net] = (column, arm_top - length - 0.28, arm['nets'][0])

# Strings and their twins in four rows
# Every string lies over its twin, segment by segment, and every row starts its segments in
# the same slots, so that the taps of all four rows share the gaps between slots. Each row's
# tap stub takes its own place in a gap and rises to the channel over the rows above it.
rows = [('Ro', 'vss'), ('To', 'vref'), ('Rr', 'vss'), ('Tr', 'vout')]
strings = {prefix: chain([p for p in ladder if p['name'].startswith('X' + prefix)], low)
           for prefix, low in rows}
tap_nets = sorted({foot[2] for foot in arm_feet.values()}) + ['vout', 'vref', 'vss']
channel_y = {net: arm_top - 15.0 - 1.2 * index for index, net in enumerate(tap_nets)}
gap = 2.9
offsets = [-1.05, -0.35, 0.35, 1.05]
slots = [max(float(strings[prefix][number]['l'][:-1]) for prefix, _ in rows) + 0.86 + gap
         for number in range(len(strings['Ro']))]
row_y = {}
y = min(channel_y.values()) - 1.5
for prefix, _ in rows:
    row_y[prefix] = y
    y -= float(strings[prefix][0]['w'][:-1]) + 1.5

# Put the first gap just right of comparator 4's inputs, so that the tapped ends of the
# strings lie between two comparators' columns and no stub meets an arm's foot.
string_x0 = columns['sn4'] + 2.0 - slots[0] + gap / 2
taps = {net: [] for net in tap_nets}
heads = {}
for row, (prefix, _) in enumerate(rows):
    segments = strings[prefix]
    y = row_y[prefix]
    width = float(segments[0]['w'][:-1])
    head_y = y - width / 2
    x = string_x0
    for number, segment in enumerate(segments):
        length = float(segment['l'][:-1])
        place(bank, pcell('rppd', w=segment['w'], l=segment['l']), x + 0.43, y, 3)
        x_end = x + 0.43 + length + 0.43
        x_next = x + slots[number]
        link_end = x_next + 0.3 if number + 1 < len(segments) else x_next - gap / 2 + 1.35
        box(bank, 'm1', x_end - 0.3, head_y - 0.3, link_end, head_y + 0.3)
        tap_x = x_next - gap / 2 + offsets[row]
        via1(bank, tap_x, head_y)
        taps[segment['nets'][0]].append((tap_x, head_y))
        x = x_next

    # Left head, out to the row's own stub
    stub_x = string_x0 - 0.6 - 0.7 * row
    box(bank, 'm1', stub_x - 0.145, head_y - 0.3, string_x0 + 0.3, head_y + 0.3)
    heads[prefix] = (stub_x, head_y)
    taps[dict(rows)[prefix]].append((stub_x, head_y))

# Join the twins' left heads to their pins
via1(bank, *heads['To'])
via1(bank, *heads['Tr'])

# Ground the two strings at their left heads
via1(bank, *heads['Ro'])
via1(bank, *heads['Rr'])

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
    if net in ('vout', 'vref'):
        label(bank, net, min(xs) - 0.155 + 0.2, column_y, 'm3')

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
# The clk port is on the Metal5 spine
ports_x = {'clk': 2.0, 'vin': 0.3, 'vss': 0.3}
port_metal = {'clk': 'm5', 'vin': 'm3', 'vss': 'm3'}
port_track = {'clk': 'clk', 'vin': 'vin_top', 'vss': 'vss'}
for net in ['clk', 'vin', 'vss']:
    label(bank, net, ports_x[net], track_y[port_track[net]], port_metal[net])

os.makedirs(os.path.join(root, 'build', 'layout'), exist_ok=True)
bank.write(os.path.join(root, 'build', 'layout', 'comparator_bank.gds'))
print('wrote build/layout/comparator_bank.gds')


# Write the StrongARM alone with its own labels, for a check of that cell
for net in ['clk', 'vin', 'vss']:
    label(strongarm, net, ports_x[net], track_y[port_track[net]], port_metal[net])
for net in ['inp', 'inn']:
    label(strongarm, net, exits[net], exit_y + 0.2, 'm2')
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
