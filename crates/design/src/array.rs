use std::collections::BTreeMap;

use circuit::{Circuit, Instance};
use layout::lef::pin_shapes;
use layout::rules::*;
use layout::{Assembly, Layer, Layout, Placement, Rect, Turn};
use primitives::block::{drop, via2, WIRE};
use primitives::ladder::{folded_segment, length_for, resistance, SHEET_TYPICAL};
use primitives::Cell;

use crate::bias::bias_cell;
use crate::channel::{channel_cell, RISER_PITCH, STRAP};
use crate::Sizes;

/// The fewest and the most channels that the tiler builds.
pub const MIN_CHANNELS: usize = 2;
pub const MAX_CHANNELS: usize = 64;

/// Straps that every channel carries from edge to edge at the same heights.
pub const STRAPS: [&str; 5] = ["vss", "vb", "vin", "vcm", "vdd"];

/// Nets that the bias cell hands to the array, one Metal4 riser each in the strip between the bias cell and
/// the first channel, from the left.
const STRIP: [&str; 5] = ["vdd", "vss", "vb", "bottom", "top"];

/// Space from the channels' bottom edge down to the ladder's rings, and from the rings down to the line that
/// carries the top tap back to the bias cell.
const LADDER_GAP: i64 = 1_000;
const LINE_GAP: i64 = 1_200;

const CHANNEL: usize = 0;
const SEGMENT: usize = 1;
const BIAS: usize = 2;

/// The array whose ladder step the others scale from.
pub const REFERENCE_CHANNELS: usize = 8;

/// The reference array's step in rppd units. One unit, the step that the kappa of the tail units asks for,
/// left every adjacent ratio of the extracted array8 below the design ratio at tt (1.2421 at the bottom pair
/// to 1.2227 at the top), so the step is lengthened until the two end pairs lie equally far either side of it.
pub const REFERENCE_STEP: f64 = 1.10;

/// Bodies in series and the body length of the ladder segment of an n-channel array. Every array spans the
/// same band, so the step scales as ln r = ln(f_top/f_bottom)/(n-1) from the reference array's step, drawn
/// from the same rppd unit as R_ptat. A step above one unit folds into the fewest odd count of bodies no
/// longer than the unit.
pub fn segment_shape(n: usize, sizes: &Sizes) -> Result<(usize, i64), String> {
    if n < MIN_CHANNELS {
        return Err(format!("array: {n} channels have no ladder"));
    }
    let scale = REFERENCE_STEP * (REFERENCE_CHANNELS - 1) as f64 / (n - 1) as f64;
    let unit = resistance(sizes.segment_w, sizes.segment_l, SHEET_TYPICAL);
    let mut bodies = (scale - 1e-9).ceil().max(1.0) as usize;
    if bodies.is_multiple_of(2) {
        bodies += 1;
    }
    let length = length_for(sizes.segment_w, scale * unit / bodies as f64, SHEET_TYPICAL)?;
    Ok((bodies, length))
}

/// The ladder segment of an n-channel array; the reference array's is the plain unit.
pub fn segment_cell(n: usize, sizes: &Sizes) -> Result<Cell, String> {
    let (bodies, length) = segment_shape(n, sizes)?;
    let name = if (bodies, length) == (1, sizes.segment_l) {
        "ladder_segment".to_string()
    } else {
        format!("ladder_segment_n{n}")
    };
    folded_segment(&name, sizes.segment_w, length, bodies)
}

/// Channel counts of the arrays that the project signs off.
pub const SIGNED: [usize; 3] = [4, 8, 10];

/// The array's ports: vin, vb, the outputs from the lowest centre frequency up, vcm, the supplies and the two
/// optional overrides of the ladder's ends.
pub fn ports(n: usize) -> Vec<String> {
    let mut ports = vec!["vin".to_string(), "vb".to_string()];
    ports.extend((0..n).map(|k| format!("out{k}")));
    for p in ["vcm", "vdd", "vss", "trim_top", "trim_bottom"] {
        ports.push(p.to_string());
    }
    ports
}

/// The count of channels in a name such as array8, refused outside 2 to 64 or when garbled.
pub fn channels_of(name: &str) -> Option<Result<usize, String>> {
    let digits = name.strip_prefix("array")?;
    let garbled = || {
        Err(format!(
            "'{name}' is no array: give arrayN with N from {MIN_CHANNELS} to {MAX_CHANNELS}"
        ))
    };
    if digits.is_empty() || !digits.bytes().all(|b| b.is_ascii_digit()) || digits.starts_with('0') {
        return Some(garbled());
    }
    let Ok(n) = digits.parse::<usize>() else {
        return Some(garbled());
    };
    if !(MIN_CHANNELS..=MAX_CHANNELS).contains(&n) {
        return Some(Err(format!(
            "{name}: {n} channels is outside {MIN_CHANNELS} to {MAX_CHANNELS}"
        )));
    }
    Some(Ok(n))
}

/// The net of ladder tap k of n: the ends are the array's trim ports.
pub fn tap_net(k: usize, n: usize) -> String {
    match k {
        0 => "trim_bottom".into(),
        k if k + 1 == n => "trim_top".into(),
        k => format!("tap{k}"),
    }
}

/// A port of a placed cell, on its metal.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Pin {
    pub owner: String,
    pub port: String,
    pub layer: Layer,
    pub rect: Rect,
}

/// An array: its layout as copies of the channel, segment and bias cells with the tiler's own wires, and
/// its circuit as instances of the same cells.
#[derive(Clone, Debug)]
pub struct Array {
    pub channels: usize,
    pub pitch: i64,
    pub assembly: Assembly,
    pub circuit: Circuit,
    /// each placement's instance name, in the order of the placements
    pub owners: Vec<String>,
    /// each cell's ports on its metal, in the cell's own coordinates
    pub cell_pins: Vec<Vec<(String, Layer, Rect)>>,
}

impl Array {
    /// Every port of every placed cell where its placement puts it.
    pub fn pins(&self) -> Result<Vec<Pin>, String> {
        let mut pins = vec![];
        for (placement, owner) in self.assembly.placements.iter().zip(&self.owners) {
            let cell = self
                .cell_pins
                .get(placement.cell)
                .ok_or("a placement names no cell")?;
            for (port, layer, rect) in cell {
                pins.push(Pin {
                    owner: owner.clone(),
                    port: port.clone(),
                    layer: *layer,
                    rect: placement.apply(rect),
                });
            }
        }
        Ok(pins)
    }
}

fn pin(pins: &[(String, Layer, Rect)], port: &str) -> Result<Rect, String> {
    pins.iter()
        .find(|(p, _, _)| p == port)
        .map(|(_, _, r)| *r)
        .ok_or_else(|| format!("array: no pin {port}"))
}

fn via3(layout: &mut Layout, x: i64, y: i64) {
    layout.add(Layer::Via3, Rect::centred(x, y, V3_A.value, V3_A.value));
}

/// An array is handed back only once it passes `check`.
pub fn array(n: usize, sizes: &Sizes) -> Result<Array, String> {
    if !(MIN_CHANNELS..=MAX_CHANNELS).contains(&n) {
        return Err(format!(
            "array: {n} channels is outside {MIN_CHANNELS} to {MAX_CHANNELS}"
        ));
    }
    let name = format!("array{n}");
    let channel = channel_cell(sizes)?;
    let segment = segment_cell(n, sizes)?;
    let bias = bias_cell(sizes)?;
    let cells = [&channel, &segment, &bias];
    let cell_pins = cells
        .iter()
        .map(|c| pin_shapes(&c.layout, &c.circuit.ports))
        .collect::<Result<Vec<_>, _>>()?;
    let boxes = cells
        .iter()
        .map(|c| c.layout.bbox().ok_or("array: an empty cell"))
        .collect::<Result<Vec<_>, _>>()?;
    let pitch = boxes[CHANNEL].width();

    // the bias cell turned a quarter clockwise, so that it lies no higher than a channel with its ports on top,
    // below a row of lines that carry them to the strip
    let bias_length = boxes[BIAS].height();
    let riser_x = |net: &str| -> Result<i64, String> {
        STRIP
            .iter()
            .position(|s| *s == net)
            .map(|k| bias_length + (k as i64 + 1) * RISER_PITCH)
            .ok_or_else(|| format!("array: no riser for {net}"))
    };
    let first = bias_length + (STRIP.len() as i64 + 1) * RISER_PITCH;
    let bias_top = boxes[CHANNEL].y1 - (STRIP.len() as i64 + 1) * RISER_PITCH;
    let mut placements = vec![Placement {
        cell: BIAS,
        x: -boxes[BIAS].y0,
        y: bias_top + boxes[BIAS].x0,
        turn: Turn::Clockwise,
    }];
    let mut owners = vec!["bias".to_string()];
    for k in 0..n {
        placements.push(Placement {
            cell: CHANNEL,
            x: first + k as i64 * pitch,
            y: 0,
            turn: Turn::None,
        });
        owners.push(format!("c{k}"));
    }

    // one segment under each channel but the last, its a head under the channel's vf tap
    let vf = pin(&cell_pins[CHANNEL], "vf")?;
    let (a, b, ring) = (
        pin(&cell_pins[SEGMENT], "a")?,
        pin(&cell_pins[SEGMENT], "b")?,
        pin(&cell_pins[SEGMENT], "vss")?,
    );
    let segment_y = -LADDER_GAP - boxes[SEGMENT].y1;
    for k in 0..n - 1 {
        placements.push(Placement {
            cell: SEGMENT,
            x: first + k as i64 * pitch + vf.cx() - a.cx(),
            y: segment_y,
            turn: Turn::None,
        });
        owners.push(format!("s{k}"));
    }
    let segment_at = |k: usize| first + k as i64 * pitch + vf.cx() - a.cx();
    let tap_x = |k: usize| first + k as i64 * pitch + vf.cx();
    let (a_y, b_y) = (segment_y + a.cy(), segment_y + b.cy());

    let mut top = Layout::new(name.clone());
    let channel_pin = |k: usize, port: &str| -> Result<Rect, String> {
        Ok(pin(&cell_pins[CHANNEL], port)?.shift(first + k as i64 * pitch, 0))
    };

    // each tap: Metal2 from the segments' heads up to the channel's vf tap
    let line_y1 = segment_y + boxes[SEGMENT].y0 - LINE_GAP;
    let line = Rect::new(
        riser_x("top")? - WIRE / 2,
        line_y1 - STRAP,
        tap_x(n - 1) + WIRE / 2,
        line_y1,
    );
    for k in 0..n {
        let x = tap_x(k);
        let vf_k = channel_pin(k, "vf")?;
        // a folded segment's b lies below its a, so an inner tap comes down to the b of the segment on its left
        let low = match k {
            0 => a_y,
            k if k + 1 == n => line.cy(),
            _ => a_y.min(b_y),
        };
        top.add(
            Layer::Metal2,
            Rect::new(
                x - WIRE / 2,
                low - WIRE / 2,
                x + WIRE / 2,
                vf_k.cy() + WIRE / 2,
            ),
        );
        via2(&mut top, x, vf_k.cy());
        if k > 0 {
            // from the b head of the segment to the left
            let from = segment_at(k - 1) + b.cx();
            top.add(
                Layer::Metal2,
                Rect::new(
                    from - WIRE / 2,
                    b_y - WIRE / 2,
                    x + WIRE / 2,
                    b_y + WIRE / 2,
                ),
            );
        }
    }
    // the top tap back to the bias cell, under the ladder
    top.add(Layer::Metal3, line);
    via2(&mut top, tap_x(n - 1), line.cy());

    // each segment's ring onto the vss strap above it, from the top of its left side
    let vss_strap = pin(&cell_pins[CHANNEL], "vss")?;
    for k in 0..n - 1 {
        let x = segment_at(k) + ring.cx();
        drop(&mut top, x, segment_y + ring.y1 - WIRE / 2, vss_strap.cy());
    }

    // the bottom tap out of channel 0's vf tap to its riser
    let vf_0 = channel_pin(0, "vf")?;
    let bottom_line = Rect::new(riser_x("bottom")? - WIRE / 2, vf_0.y0, vf_0.x0, vf_0.y1);
    top.add(Layer::Metal3, bottom_line);

    // the strip: each bias port up to its line and along it to its riser, the leftmost port on the highest line
    // so that no port crosses another's line, and each strap in from channel 0
    let bias_place = placements[0];
    let mut outlets = STRIP
        .iter()
        .map(|net| Ok((*net, bias_place.apply(&pin(&cell_pins[BIAS], net)?))))
        .collect::<Result<Vec<_>, String>>()?;
    outlets.sort_by_key(|(_, r)| r.x0);
    let mut reach: BTreeMap<&str, Vec<Rect>> = BTreeMap::new();
    for (rank, (net, port)) in outlets.iter().enumerate() {
        let y = bias_top + (STRIP.len() - rank) as i64 * RISER_PITCH;
        let rise = Rect::new(port.x0, port.y1 - WIRE, port.x1, y + WIRE / 2);
        let out = Rect::new(
            port.x0,
            y - WIRE / 2,
            riser_x(net)? + WIRE / 2,
            y + WIRE / 2,
        );
        top.add(Layer::Metal3, rise);
        top.add(Layer::Metal3, out);
        reach.entry(net).or_default().push(out);
    }
    for net in ["vdd", "vss", "vb"] {
        let strap = channel_pin(0, net)?;
        let stub = Rect::new(riser_x(net)? - WIRE / 2, strap.y0, strap.x0, strap.y1);
        top.add(Layer::Metal3, stub);
        reach.entry(net).or_default().push(stub);
    }
    reach.entry("bottom").or_default().push(bottom_line);
    reach.entry("top").or_default().push(line);
    for (net, pieces) in &reach {
        let x = riser_x(net)?;
        let low = pieces.iter().map(|r| r.cy()).min().ok_or("no piece")?;
        let high = pieces.iter().map(|r| r.cy()).max().ok_or("no piece")?;
        top.add(
            Layer::Metal4,
            Rect::new(x - WIRE / 2, low - WIRE / 2, x + WIRE / 2, high + WIRE / 2),
        );
        for piece in pieces {
            via3(&mut top, x, piece.cy());
        }
    }

    // labels on metal in the top cell
    for net in ["vin", "vcm", "vdd", "vss", "vb"] {
        top.label(Layer::Metal3, net, &channel_pin(0, net)?);
    }
    for k in 0..n {
        top.label(Layer::Metal3, format!("out{k}"), &channel_pin(k, "out")?);
    }
    top.label(
        Layer::Metal3,
        "trim_bottom",
        &Rect::new(
            bottom_line.x0,
            bottom_line.y0,
            bottom_line.x0 + WIRE,
            bottom_line.y1,
        ),
    );
    top.label(
        Layer::Metal3,
        "trim_top",
        &Rect::new(line.x0, line.y0, line.x0 + WIRE, line.y1),
    );

    // one description for both netlists
    let ports = ports(n);
    let port_refs: Vec<&str> = ports.iter().map(|p| p.as_str()).collect();
    let mut circuit = Circuit::new(name.clone(), &port_refs);
    circuit.children = vec![
        channel.circuit.clone(),
        segment.circuit.clone(),
        bias.circuit.clone(),
    ];
    let instance = |name: String, cell: &Circuit, net: &dyn Fn(&str) -> Option<String>| Instance {
        name,
        cell: cell.name.clone(),
        nets: cell
            .ports
            .iter()
            .map(|p| net(p).unwrap_or_else(|| p.clone()))
            .collect(),
    };
    circuit
        .instances
        .push(instance("bias".into(), &bias.circuit, &|p| match p {
            "top" => Some(tap_net(n - 1, n)),
            "bottom" => Some(tap_net(0, n)),
            _ => None,
        }));
    for k in 0..n {
        circuit
            .instances
            .push(instance(format!("c{k}"), &channel.circuit, &|p| match p {
                "out" => Some(format!("out{k}")),
                "vf" => Some(tap_net(k, n)),
                _ => None,
            }));
    }
    for k in 0..n - 1 {
        circuit
            .instances
            .push(instance(format!("s{k}"), &segment.circuit, &|p| match p {
                "a" => Some(tap_net(k, n)),
                "b" => Some(tap_net(k + 1, n)),
                _ => None,
            }));
    }
    circuit.validate()?;

    let assembly = Assembly {
        top,
        cells: cells.iter().map(|c| c.layout.clone()).collect(),
        placements,
    }
    .at_origin();
    let array = Array {
        channels: n,
        pitch,
        assembly,
        circuit,
        owners,
        cell_pins,
    };
    check(&array)?;
    mim_limit(&array)?;
    Ok(array)
}

/// cap_cmim area of an array in nm2, from every placed cell's MIM and the tiler's own.
pub fn mim_area(assembly: &Assembly) -> i128 {
    let cells: Vec<i128> = assembly
        .cells
        .iter()
        .map(|c| c.area_of(Layer::Mim))
        .collect();
    assembly.top.area_of(Layer::Mim)
        + assembly
            .placements
            .iter()
            .map(|p| cells.get(p.cell).copied().unwrap_or(0))
            .sum::<i128>()
}

/// Refuses an array that holds more cap_cmim than MIM.gR allows on one chip, naming the largest that keeps it.
fn mim_limit(array: &Array) -> Result<(), String> {
    let area = mim_area(&array.assembly);
    let limit = MIM_GR.value as i128;
    if area <= limit {
        return Ok(());
    }
    let cells = &array.assembly.cells;
    let each = |cell: usize| cells.get(cell).map_or(0, |c| c.area_of(Layer::Mim));
    let (channel, segment) = (each(CHANNEL), each(SEGMENT));
    // the bias cell and the tiler's own shapes, then m channels with one segment fewer
    let fixed = area - array.channels as i128 * (channel + segment) + segment;
    let most = (limit - fixed + segment).max(0) / (channel + segment).max(1);
    let largest = if most >= MIN_CHANNELS as i128 {
        format!("the largest array that keeps it is array{most}")
    } else {
        format!("not even array{MIN_CHANNELS} keeps it")
    };
    Err(format!(
        "array{}: {:.0} um2 of cap_cmim is above {} ({:.0} um2 on one chip); {largest}",
        array.channels,
        area as f64 / 1e6,
        MIM_GR.name,
        limit as f64 / 1e6
    ))
}

/// The groups of pins that must form one net each, and every pin in one group only.
fn expected_nets(n: usize) -> BTreeMap<String, Vec<(String, String)>> {
    let mut nets: BTreeMap<String, Vec<(String, String)>> = BTreeMap::new();
    let mut add = |net: String, owner: String, port: &str| {
        nets.entry(net).or_default().push((owner, port.to_string()));
    };
    for k in 0..n {
        let c = format!("c{k}");
        for strap in STRAPS {
            add(strap.into(), c.clone(), strap);
        }
        add(format!("out{k}"), c.clone(), "out");
        add(tap_net(k, n), c, "vf");
    }
    for k in 0..n - 1 {
        let s = format!("s{k}");
        add(tap_net(k, n), s.clone(), "a");
        add(tap_net(k + 1, n), s.clone(), "b");
        add("vss".into(), s, "vss");
    }
    for (port, net) in [
        ("top", tap_net(n - 1, n)),
        ("bottom", tap_net(0, n)),
        ("vref", "vref".into()),
        ("vb", "vb".into()),
        ("vdd", "vdd".into()),
        ("vss", "vss".into()),
    ] {
        add(net, "bias".into(), port);
    }
    nets
}

struct Sets {
    parent: Vec<usize>,
}

impl Sets {
    fn new(n: usize) -> Self {
        Sets {
            parent: (0..n).collect(),
        }
    }
    fn root(&mut self, mut i: usize) -> usize {
        while self.parent[i] != i {
            self.parent[i] = self.parent[self.parent[i]];
            i = self.parent[i];
        }
        i
    }
    fn join(&mut self, a: usize, b: usize) {
        let (a, b) = (self.root(a), self.root(b));
        self.parent[a] = b;
    }
}

/// True where two boxes overlap or share a piece of an edge; boxes that meet at a corner only do not join.
fn abut(a: &Rect, b: &Rect) -> bool {
    let dx = a.x1.min(b.x1) - a.x0.max(b.x0);
    let dy = a.y1.min(b.y1) - a.y0.max(b.y0);
    dx >= 0 && dy >= 0 && (dx > 0 || dy > 0)
}

/// The metal layers that a cut joins.
fn joins(cut: Layer) -> Option<(Layer, Layer)> {
    match cut {
        Layer::Via1 => Some((Layer::Metal1, Layer::Metal2)),
        Layer::Via2 => Some((Layer::Metal2, Layer::Metal3)),
        Layer::Via3 => Some((Layer::Metal3, Layer::Metal4)),
        Layer::Via4 => Some((Layer::Metal4, Layer::Metal5)),
        _ => None,
    }
}

/// True where exactly count pieces, in any order, run from left to right as one line at one height.
fn one_line(mut pieces: Vec<Rect>, count: usize, left: i64, right: i64) -> bool {
    pieces.sort_by_key(|r| r.x0);
    let (Some(first), Some(last)) = (pieces.first(), pieces.last()) else {
        return false;
    };
    pieces.len() == count
        && first.x0 == left
        && last.x1 == right
        && pieces
            .windows(2)
            .all(|w| w[1].x0 == w[0].x1 && (w[1].y0, w[1].y1) == (w[0].y0, w[0].y1))
}

/// The tiler's own check of its joins: channels abut at the pitch with their straps in one straight line
/// from edge to edge, no two cells overlap, and the tiler's wires with the cells' ports make exactly the
/// array's nets, so that tap k reaches channel k's vf and nothing else.
pub fn check(array: &Array) -> Result<(), String> {
    let n = array.channels;
    if !(MIN_CHANNELS..=MAX_CHANNELS).contains(&n) {
        return Err(format!(
            "array: {n} channels is outside {MIN_CHANNELS} to {MAX_CHANNELS}"
        ));
    }
    let placements = &array.assembly.placements;
    let boxes = placements
        .iter()
        .map(|p| array.assembly.placed_box(p).ok_or("array: an empty cell"))
        .collect::<Result<Vec<_>, _>>()?;
    for (i, a) in boxes.iter().enumerate() {
        for (j, b) in boxes.iter().enumerate().skip(i + 1) {
            if a.overlaps(b) {
                return Err(format!(
                    "array: {} and {} overlap",
                    array.owners[i], array.owners[j]
                ));
            }
        }
    }
    let channel_box = |k: usize| -> Result<Rect, String> {
        let i = array
            .owners
            .iter()
            .position(|o| *o == format!("c{k}"))
            .ok_or(format!("array: no channel c{k}"))?;
        Ok(boxes[i])
    };
    for k in 1..n {
        let (left, right) = (channel_box(k - 1)?, channel_box(k)?);
        if right.x0 != left.x1 || right.y0 != left.y0 || right.x0 - left.x0 != array.pitch {
            return Err(format!(
                "array: c{k} does not abut c{} at the pitch of {} nm",
                k - 1,
                array.pitch
            ));
        }
    }
    let pins = array.pins()?;
    let (left_edge, right_edge) = (channel_box(0)?.x0, channel_box(n - 1)?.x1);
    for strap in STRAPS {
        let pieces: Vec<Rect> = pins
            .iter()
            .filter(|p| p.owner.starts_with('c') && p.port == strap)
            .map(|p| p.rect)
            .collect();
        if !one_line(pieces, n, left_edge, right_edge) {
            return Err(format!(
                "array: the {strap} strap is not one line from edge to edge"
            ));
        }
    }

    // nets of the tiler's wires and the cells' ports
    let top = &array.assembly.top;
    let mut shapes: Vec<(Layer, Rect, Option<usize>)> = top
        .shapes
        .iter()
        .map(|(layer, rect)| (*layer, *rect, None))
        .collect();
    for (i, p) in pins.iter().enumerate() {
        shapes.push((p.layer, p.rect, Some(i)));
    }
    let mut sets = Sets::new(shapes.len());
    for i in 0..shapes.len() {
        for j in i + 1..shapes.len() {
            let (la, ra, _) = shapes[i];
            let (lb, rb, _) = shapes[j];
            let joined = if la == lb {
                la.is_metal() && abut(&ra, &rb)
            } else if let Some((low, high)) = joins(la) {
                (lb == low || lb == high) && ra.overlaps(&rb)
            } else if let Some((low, high)) = joins(lb) {
                (la == low || la == high) && ra.overlaps(&rb)
            } else {
                false
            };
            if joined {
                sets.join(i, j);
            }
        }
    }
    let key = |p: &Pin| (p.owner.clone(), p.port.clone());
    let mut found: BTreeMap<usize, Vec<(String, String)>> = BTreeMap::new();
    for (i, (_, _, pin)) in shapes.iter().enumerate() {
        if let Some(p) = pin {
            let root = sets.root(i);
            found.entry(root).or_default().push(key(&pins[*p]));
        }
    }
    for (net, mut members) in expected_nets(n) {
        members.sort();
        let first = pins
            .iter()
            .position(|p| key(p) == members[0])
            .ok_or(format!("array: no pin {:?} of {net}", members[0]))?;
        let shape = shapes.len() - pins.len() + first;
        let mut reached = found.get(&sets.root(shape)).cloned().unwrap_or_default();
        reached.sort();
        reached.dedup();
        if reached != members {
            let stray: Vec<String> = reached
                .iter()
                .filter(|m| !members.contains(m))
                .map(|(o, p)| format!("{o}.{p}"))
                .collect();
            let missing: Vec<String> = members
                .iter()
                .filter(|m| !reached.contains(m))
                .map(|(o, p)| format!("{o}.{p}"))
                .collect();
            return Err(format!(
                "array: net {net} reaches [{}] that it should not and misses [{}]",
                stray.join(" "),
                missing.join(" ")
            ));
        }
    }

    // each top label on a piece of its own net
    for label in &top.labels {
        let net = label.text.as_str();
        let on = shapes.iter().enumerate().find(|(_, (layer, r, _))| {
            *layer == label.layer
                && r.x0 <= label.x
                && label.x <= r.x1
                && r.y0 <= label.y
                && label.y <= r.y1
        });
        let (i, _) = on.ok_or(format!("array: the label {net} lies on no metal"))?;
        let root = sets.root(i);
        let members = found.get(&root).cloned().unwrap_or_default();
        let expected = expected_nets(n);
        let own = expected
            .get(net)
            .ok_or(format!("array: the label {net} names no net"))?;
        if !own.iter().all(|m| members.contains(m)) {
            return Err(format!("array: the label {net} lies on another net"));
        }
    }

    // every port labelled exactly once
    for port in ports(n) {
        let count = top.labels.iter().filter(|l| l.text == port).count();
        if count != 1 {
            return Err(format!(
                "array: the port {port} has {count} labels, not one"
            ));
        }
    }
    Ok(())
}

#[cfg(test)]
mod tests {
    use super::*;

    fn built(n: usize) -> Array {
        array(n, &Sizes::default()).unwrap()
    }

    fn placed(array: &Array, owner: &str) -> usize {
        array.owners.iter().position(|o| o == owner).unwrap()
    }

    fn pin_of(array: &Array, owner: &str, port: &str) -> Rect {
        array
            .pins()
            .unwrap()
            .into_iter()
            .find(|p| p.owner == owner && p.port == port)
            .unwrap()
            .rect
    }

    fn label_of<'a>(array: &'a mut Array, text: &str) -> &'a mut layout::Label {
        array
            .assembly
            .top
            .labels
            .iter_mut()
            .find(|l| l.text == text)
            .unwrap()
    }

    #[test]
    fn the_signed_arrays_pass_as_built() {
        for n in SIGNED {
            assert_eq!(check(&built(n)), Ok(()), "array{n}");
        }
    }

    #[test]
    fn each_tap_reaches_its_channel_and_nothing_else() {
        for n in [2, 4, 60] {
            let a = built(n);
            check(&a).unwrap();
            assert_eq!(a.circuit.instances.len(), 2 * n);
            let nets = expected_nets(n);
            for k in 0..n {
                let tap = &nets[&tap_net(k, n)];
                let channels: Vec<&String> = tap
                    .iter()
                    .filter(|(o, _)| o.starts_with('c'))
                    .map(|(o, _)| o)
                    .collect();
                assert_eq!(channels, vec![&format!("c{k}")]);
            }
        }
    }

    #[test]
    fn a_channel_moved_by_one_grid_step_overlaps_or_leaves_the_pitch() {
        let a = built(4);
        let grid = GRID.value;
        let apart = |k: usize| {
            format!(
                "array: c{k} does not abut c{} at the pitch of {} nm",
                k - 1,
                a.pitch
            )
        };
        let overlap = |i: usize, j: usize| format!("array: c{i} and c{j} overlap");
        let cases = [
            (0, grid, 0, overlap(0, 1)),
            (0, -grid, 0, apart(1)),
            (0, 0, grid, apart(1)),
            (0, 0, -grid, apart(1)),
            (2, grid, 0, overlap(2, 3)),
            (2, -grid, 0, overlap(1, 2)),
            (2, 0, grid, apart(2)),
            (2, 0, -grid, apart(2)),
            (3, grid, 0, apart(3)),
            (3, -grid, 0, overlap(2, 3)),
            (3, 0, grid, apart(3)),
            (3, 0, -grid, apart(3)),
        ];
        for (k, dx, dy, expected) in cases {
            let mut moved = a.clone();
            let i = placed(&moved, &format!("c{k}"));
            moved.assembly.placements[i].x += dx;
            moved.assembly.placements[i].y += dy;
            assert_eq!(check(&moved), Err(expected), "c{k} moved by ({dx}, {dy})");
        }
    }

    #[test]
    fn a_segment_one_grid_step_into_its_channel_overlaps() {
        let mut moved = built(4);
        let i = placed(&moved, "s1");
        moved.assembly.placements[i].y += LADDER_GAP + GRID.value;
        assert_eq!(check(&moved), Err("array: c1 and s1 overlap".into()));
    }

    #[test]
    fn a_pitch_one_grid_step_off_the_channel_width_is_refused() {
        let a = built(4);
        for pitch in [a.pitch + GRID.value, a.pitch - GRID.value] {
            let wrong = Array { pitch, ..a.clone() };
            assert_eq!(
                check(&wrong),
                Err(format!(
                    "array: c1 does not abut c0 at the pitch of {pitch} nm"
                ))
            );
        }

        // channels spaced at a pitch wider than they are leave a gap between them
        let pitch = a.pitch + GRID.value;
        let mut spaced = Array { pitch, ..a.clone() };
        for k in 1..4 {
            let i = placed(&spaced, &format!("c{k}"));
            spaced.assembly.placements[i].x += k as i64 * GRID.value;
        }
        assert_eq!(
            check(&spaced),
            Err(format!(
                "array: c1 does not abut c0 at the pitch of {pitch} nm"
            ))
        );
    }

    #[test]
    fn a_strap_one_grid_step_short_of_a_channel_edge_breaks_its_line() {
        let a = built(4);
        let grid = GRID.value;
        for strap in STRAPS {
            for (left, right) in [(grid, 0), (0, -grid)] {
                let mut short = a.clone();
                let (_, _, rect) = short.cell_pins[CHANNEL]
                    .iter_mut()
                    .find(|(port, _, _)| port == strap)
                    .unwrap();
                rect.x0 += left;
                rect.x1 += right;
                assert_eq!(
                    check(&short),
                    Err(format!(
                        "array: the {strap} strap is not one line from edge to edge"
                    ))
                );
            }
        }
    }

    #[test]
    fn pieces_with_a_step_a_gap_or_a_count_off_are_no_line() {
        let grid = GRID.value;
        let piece = |k: i64, dy: i64| Rect::new(k * 1000, dy, (k + 1) * 1000, 500 + dy);
        let line: Vec<Rect> = (0..3).map(|k| piece(k, 0)).collect();
        assert!(one_line(line.iter().rev().copied().collect(), 3, 0, 3000));

        // a step up and a step down, at either end
        for k in [0, 2] {
            for dy in [grid, -grid] {
                let mut stepped = line.clone();
                stepped[k] = piece(k as i64, dy);
                assert!(!one_line(stepped, 3, 0, 3000), "piece {k} by {dy}");
            }
        }

        // a gap and an overlap of one grid step
        for dx in [grid, -grid] {
            let mut moved = line.clone();
            moved[2] = Rect::new(2000 + dx, 0, 3000, 500);
            assert!(!one_line(moved, 3, 0, 3000), "gap of {dx}");
        }

        assert!(!one_line(line.clone(), 3, grid, 3000));
        assert!(!one_line(line.clone(), 3, 0, 3000 + grid));
        assert!(!one_line(line[..2].to_vec(), 3, 0, 2000));
        assert!(!one_line(line.clone(), 2, 0, 3000));
        assert!(!one_line(vec![], 0, 0, 0));
    }

    #[test]
    fn a_bridge_across_a_segment_joins_two_taps() {
        let mut wrong = built(4);
        let (from, to) = (pin_of(&wrong, "s1", "a"), pin_of(&wrong, "s1", "b"));
        wrong.assembly.top.add(Layer::Metal2, from.union(&to));
        assert_eq!(
            check(&wrong),
            Err(
                "array: net tap1 reaches [c2.vf s1.b s2.a] that it should not and misses []".into()
            )
        );
    }

    #[test]
    fn a_tap_led_to_the_next_channel_misses_its_own() {
        let mut wrong = built(4);
        let vf = pin_of(&wrong, "c1", "vf");
        let pitch = wrong.pitch;

        // the Metal2 riser of tap 1 and its via onto vf, one pitch to the right
        let mut moved = 0;
        for (layer, rect) in wrong.assembly.top.shapes.iter_mut() {
            let riser = matches!(layer, Layer::Metal2 | Layer::Via2)
                && rect.cx() == vf.cx()
                && rect.y0 <= vf.cy()
                && vf.cy() <= rect.y1;
            if riser {
                *rect = rect.shift(pitch, 0);
                moved += 1;
            }
        }
        assert_eq!(moved, 2);
        assert_eq!(
            check(&wrong),
            Err("array: net tap1 reaches [] that it should not and misses [s0.b s1.a]".into())
        );
    }

    #[test]
    fn a_label_one_grid_step_off_its_metal_lies_on_no_metal() {
        let a = built(4);
        let label = a
            .assembly
            .top
            .labels
            .iter()
            .find(|l| l.text == "trim_top")
            .unwrap();
        let line = a
            .assembly
            .top
            .on(Layer::Metal3)
            .find(|r| r.x0 <= label.x && label.x <= r.x1 && r.y0 <= label.y && label.y <= r.y1)
            .copied()
            .unwrap();

        let mut edge = a.clone();
        label_of(&mut edge, "trim_top").y = line.y0;
        assert_eq!(check(&edge), Ok(()));

        let mut off = a.clone();
        label_of(&mut off, "trim_top").y = line.y0 - GRID.value;
        assert_eq!(
            check(&off),
            Err("array: the label trim_top lies on no metal".into())
        );

        // nothing is drawn on Metal2 at the left end of the line
        let mut under = a.clone();
        label_of(&mut under, "trim_top").layer = Layer::Metal2;
        assert_eq!(
            check(&under),
            Err("array: the label trim_top lies on no metal".into())
        );
    }

    #[test]
    fn a_label_on_the_wrong_output_or_strap_lies_on_another_net() {
        let a = built(4);
        for (from, to) in [("out0", "out1"), ("out1", "out0")] {
            let mut renamed = a.clone();
            label_of(&mut renamed, from).text = to.into();
            assert_eq!(
                check(&renamed),
                Err(format!("array: the label {to} lies on another net"))
            );
        }

        let mut moved = a.clone();
        label_of(&mut moved, "vdd").y = pin_of(&a, "c0", "vss").cy();
        assert_eq!(
            check(&moved),
            Err("array: the label vdd lies on another net".into())
        );
    }

    #[test]
    fn a_label_of_an_output_the_array_lacks_names_no_net() {
        let mut renamed = built(4);
        label_of(&mut renamed, "vin").text = "out4".into();
        assert_eq!(
            check(&renamed),
            Err("array: the label out4 names no net".into())
        );
    }

    #[test]
    fn a_port_without_its_label_or_with_two_fails() {
        let mut lost = built(4);
        lost.assembly.top.labels.retain(|l| l.text != "out3");
        assert_eq!(
            check(&lost),
            Err("array: the port out3 has 0 labels, not one".into())
        );

        let mut twice = built(4);
        let copy = label_of(&mut twice, "vcm").clone();
        twice.assembly.top.labels.push(copy);
        assert_eq!(
            check(&twice),
            Err("array: the port vcm has 2 labels, not one".into())
        );
    }

    #[test]
    fn a_garbled_array_fails_the_check() {
        let a = built(4);

        let more = Array {
            channels: 5,
            ..a.clone()
        };
        assert_eq!(check(&more), Err("array: no channel c4".into()));

        let fewer = Array {
            channels: 3,
            ..a.clone()
        };
        assert!(check(&fewer).unwrap_err().contains("strap is not one line"));

        let mut lost = a.clone();
        lost.owners.pop();
        assert!(check(&lost).unwrap_err().contains("misses [s2.a]"));

        let mut no_cell = a.clone();
        no_cell.assembly.placements[placed(&a, "c1")].cell = 3;
        assert_eq!(check(&no_cell), Err("array: an empty cell".into()));

        let no_pins = Array {
            cell_pins: vec![],
            ..a.clone()
        };
        assert_eq!(check(&no_pins), Err("a placement names no cell".into()));
    }

    #[test]
    fn a_channel_count_of_none_or_past_the_limits_fails_the_check() {
        let a = built(4);
        for channels in [0, MIN_CHANNELS - 1, MAX_CHANNELS + 1] {
            let wrong = Array {
                channels,
                ..a.clone()
            };
            assert_eq!(
                check(&wrong),
                Err(format!("array: {channels} channels is outside 2 to 64"))
            );
        }
    }

    #[test]
    fn channel_counts_past_the_limits_or_garbled_are_refused() {
        assert_eq!(channels_of("array2"), Some(Ok(2)));
        assert_eq!(channels_of("array64"), Some(Ok(64)));
        for bad in [
            "array1", "array65", "array", "array4x", "array04", "array-3", "array 8",
        ] {
            assert!(matches!(channels_of(bad), Some(Err(_))), "{bad}");
        }
        assert_eq!(channels_of("channel"), None);
        assert!(array(1, &Sizes::default()).is_err());
        assert!(array(65, &Sizes::default()).is_err());
    }

    #[test]
    fn the_largest_array_keeps_mim_gr_and_one_more_channel_is_refused() {
        let largest = built(60);
        assert!(mim_area(&largest.assembly) <= MIM_GR.value as i128);
        for n in [61, 64] {
            let refused = array(n, &Sizes::default()).unwrap_err();
            assert!(
                refused.contains("above MIM.gR")
                    && refused.ends_with("the largest array that keeps it is array60"),
                "{refused}"
            );
        }
    }

    #[test]
    fn the_mim_limit_counts_every_cell_and_the_tiler_own_shapes() {
        let mut a = built(60);
        let spare = MIM_GR.value as i128 - mim_area(&a.assembly);
        assert_eq!(mim_limit(&a), Ok(()));

        // a square just over the spare area, and one just under it
        let side = (spare as f64).sqrt().ceil() as i64;
        let mut under = a.clone();
        under
            .assembly
            .top
            .add(Layer::Mim, Rect::new(0, 0, side - 1, side - 1));
        assert!((side - 1) as i128 * (side - 1) as i128 <= spare);
        assert_eq!(mim_limit(&under), Ok(()));
        a.assembly.top.add(Layer::Mim, Rect::new(0, 0, side, side));
        let refused = mim_limit(&a).unwrap_err();
        assert!(refused.ends_with("keeps it is array59"), "{refused}");
    }

    #[test]
    fn smaller_capacitors_let_the_most_channels_through() {
        let sizes = Sizes {
            cap_unit: 8_500,
            ..Sizes::default()
        };
        let a = array(MAX_CHANNELS, &sizes).unwrap();
        assert!(mim_area(&a.assembly) <= MIM_GR.value as i128);
    }

    #[test]
    fn each_array_steps_its_ladder_over_the_same_span() {
        let sizes = Sizes::default();
        let unit = resistance(sizes.segment_w, sizes.segment_l, SHEET_TYPICAL);
        for n in [2, 3, 4, 7, 8, 9, 10, 60] {
            let (bodies, length) = segment_shape(n, &sizes).unwrap();
            let step = bodies as f64 * resistance(sizes.segment_w, length, SHEET_TYPICAL);
            let span = step * (n - 1) as f64 / (7.0 * REFERENCE_STEP * unit);
            assert!((span - 1.0).abs() < 1e-3, "array{n}: span {span}");
            assert!(
                bodies % 2 == 1 && length <= sizes.segment_l,
                "array{n}: {bodies} x {length}"
            );
            let cell = segment_cell(n, &sizes).unwrap();
            assert_eq!(cell.circuit.resistors.len(), bodies, "array{n}");
        }
        // array8 steps by 1.1 units in three bodies, array4 by 2.57 in three, array10 by 0.856 in one
        assert_eq!(segment_shape(8, &sizes).unwrap().0, 3);
        assert_eq!(
            segment_cell(8, &sizes).unwrap().circuit.name,
            "ladder_segment_n8"
        );
        assert_eq!(segment_shape(4, &sizes).unwrap().0, 3);
        assert_eq!(segment_shape(10, &sizes).unwrap().0, 1);
        assert!(segment_shape(1, &sizes).is_err());
    }

    #[test]
    fn ports_run_from_vin_to_the_trims_with_the_outputs_in_order() {
        assert_eq!(
            ports(3),
            [
                "vin",
                "vb",
                "out0",
                "out1",
                "out2",
                "vcm",
                "vdd",
                "vss",
                "trim_top",
                "trim_bottom"
            ]
        );
    }
}
