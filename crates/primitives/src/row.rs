use circuit::{Device, MosKind};
use layout::rules::*;
use layout::{snap_up, Layer, Layout, Rect};

use crate::Terminal;

/// Inner source or drain strip between two gates: a contact column with Cnt.f to each gate.
pub const SD_INNER: i64 = CNT_A.value + 2 * CNT_F.value;
/// Outer strip at a row end: Cnt.c, a contact column and Cnt.f.
pub const SD_END: i64 = CNT_C.value + CNT_A.value + CNT_F.value;
/// Gate contacts sit this far above the active edge, clear of the strips' Metal1 below.
pub const HEAD_CONTACT: i64 = 300;
/// Top of the poly head above the active edge.
pub const HEAD_TOP: i64 = HEAD_CONTACT + CNT_A.value + CNT_D.value;
/// Metal1 enclosure of every contact, on all sides (the end-cap value of M1.c1).
pub const M1_ENCLOSURE: i64 = M1_C1.value;
/// Strip width: a Via1 with its end-cap enclosure on both sides.
pub const STRIP: i64 = 300;
/// Gate patches keep this far inside the poly, so that a strip rising beside them keeps M1.e.
pub const HEAD_INSET: i64 = 220;

#[derive(Clone, Debug)]
pub struct Finger {
    pub device: String,
    pub gate: String,
}

impl Finger {
    pub fn new(device: &str, gate: &str) -> Self {
        Finger {
            device: device.into(),
            gate: gate.into(),
        }
    }
}

/// A row of gates on one active strip. Finger i lies between diffusions i and i+1.
#[derive(Clone, Debug)]
pub struct RowSpec {
    pub kind: MosKind,
    pub w: i64,
    pub l: i64,
    pub fingers: Vec<Finger>,
    pub diffusions: Vec<String>,
    pub body: String,
}

#[derive(Clone, Debug)]
pub struct Row {
    pub layout: Layout,
    pub active: Rect,
    pub outline: Rect,
    pub strips: Vec<Terminal>,
    pub heads: Vec<Terminal>,
    pub gates: Vec<Rect>,
    pub devices: Vec<Device>,
    /// Whether a strip may rise beside a gate patch (long gates only).
    pub strappable: bool,
}

pub fn min_length(kind: MosKind) -> Rule {
    match kind {
        MosKind::HvNmos => GAT_A3,
        MosKind::HvPmos => GAT_A4,
    }
}

/// Checks a width and length against the kit before anything is drawn.
pub fn check_size(kind: MosKind, w: i64, l: i64) -> Result<(), String> {
    let grid = GRID.value;
    if w % grid != 0 || l % grid != 0 {
        return Err(format!(
            "{kind}: W {w} nm and L {l} nm must lie on the {grid} nm grid"
        ));
    }
    if !(HV_W_MIN..=HV_W_MAX).contains(&w) {
        return Err(format!(
            "{kind}: finger width {:.3} um is outside the model's {:.2} to {:.1} um",
            w as f64 / 1e3,
            HV_W_MIN as f64 / 1e3,
            HV_W_MAX as f64 / 1e3
        ));
    }
    let rule = min_length(kind);
    if l < rule.value {
        return Err(format!(
            "{kind}: L {:.3} um is below {} ({:.2} um)",
            l as f64 / 1e3,
            rule.name,
            rule.value as f64 / 1e3
        ));
    }
    if l > HV_L_MAX {
        return Err(format!(
            "{kind}: L {:.3} um is above the model's {:.1} um",
            l as f64 / 1e3,
            HV_L_MAX as f64 / 1e3
        ));
    }
    Ok(())
}

/// Starts of as many squares of `size` at `space` as fit in [from, to], centred on the grid.
pub fn spread(from: i64, to: i64, size: i64, space: i64) -> Vec<i64> {
    let room = to - from;
    if room < size {
        return vec![];
    }
    let count = (room - size) / (size + space) + 1;
    let used = count * size + (count - 1) * space;
    let margin = (room - used) / 2 / GRID.value * GRID.value;
    (0..count)
        .map(|i| from + margin + i * (size + space))
        .collect()
}

pub fn draw_row(spec: &RowSpec) -> Result<Row, String> {
    check_size(spec.kind, spec.w, spec.l)?;
    let count = spec.fingers.len();
    if count == 0 {
        return Err("a row needs at least one finger".into());
    }
    if spec.diffusions.len() != count + 1 {
        return Err(format!(
            "{} fingers need {} diffusion nets, not {}",
            count,
            count + 1,
            spec.diffusions.len()
        ));
    }
    let (w, l) = (spec.w, spec.l);
    let mut layout = Layout::new("row");

    let mut gate_x = Vec::with_capacity(count);
    let mut x = SD_END;
    for _ in 0..count {
        gate_x.push(x);
        x += l + SD_INNER;
    }
    let width = x - SD_INNER + SD_END;
    let active = Rect::new(0, 0, width, w);
    layout.add(Layer::Activ, active);

    // contact columns over each diffusion
    let rows = spread(CNT_C.value, w - CNT_C.value, CNT_A.value, CNT_B.value);
    let mut strips = Vec::with_capacity(count + 1);
    for (i, net) in spec.diffusions.iter().enumerate() {
        let cx = if i == 0 {
            CNT_C.value + CNT_A.value / 2
        } else if i == count {
            width - CNT_C.value - CNT_A.value / 2
        } else {
            gate_x[i - 1] + l + CNT_F.value + CNT_A.value / 2
        };
        for y in &rows {
            layout.add(
                Layer::Cont,
                Rect::new(
                    cx - CNT_A.value / 2,
                    *y,
                    cx + CNT_A.value / 2,
                    y + CNT_A.value,
                ),
            );
        }
        let mut strip = Rect::new(
            cx - STRIP / 2,
            rows[0] - M1_ENCLOSURE,
            cx + STRIP / 2,
            rows[rows.len() - 1] + CNT_A.value + M1_ENCLOSURE,
        );
        // a strip over one contact is too small for M1.d, so it is lengthened about its centre
        let least = snap_up((M1_D.value + STRIP - 1) / STRIP, 2 * GRID.value);
        if strip.height() < least {
            strip = strip.grow_xy(0, (least - strip.height()) / 2);
        }
        layout.add(Layer::Metal1, strip);
        strips.push(Terminal {
            net: net.clone(),
            rect: strip,
        });
    }

    // gates with a contacted head above the active
    let strappable = l - 2 * (HEAD_INSET + M1_ENCLOSURE) >= CNT_A.value;
    let mut heads = Vec::with_capacity(count);
    let mut gates = Vec::with_capacity(count);
    for (finger, gx) in spec.fingers.iter().zip(&gate_x) {
        let poly = Rect::new(*gx, -GAT_C.value, gx + l, w + HEAD_TOP);
        layout.add(Layer::GatPoly, poly);
        gates.push(poly);
        let columns = if strappable {
            spread(
                gx + HEAD_INSET + M1_ENCLOSURE,
                gx + l - HEAD_INSET - M1_ENCLOSURE,
                CNT_A.value,
                CNT_B.value,
            )
        } else {
            vec![gx + (l - CNT_A.value) / 2 / GRID.value * GRID.value]
        };
        let y = w + HEAD_CONTACT;
        for cx in &columns {
            layout.add(
                Layer::Cont,
                Rect::new(*cx, y, cx + CNT_A.value, y + CNT_A.value),
            );
        }
        let mut patch = Rect::new(
            columns[0] - M1_ENCLOSURE,
            y - M1_ENCLOSURE,
            columns[columns.len() - 1] + CNT_A.value + M1_ENCLOSURE,
            y + CNT_A.value + M1_ENCLOSURE,
        );
        // a patch over one contact is lengthened for M1.d and for the end caps of the Via1 at its centre
        let least = snap_up(
            (M1_D.value + patch.width() - 1) / patch.width(),
            2 * GRID.value,
        )
        .max(V1_A.value + 2 * V1_C1.value);
        if patch.width() < least && patch.height() < least {
            patch = patch.grow_xy(0, (least - patch.height()) / 2);
        }
        layout.add(Layer::Metal1, patch);
        heads.push(Terminal {
            net: finger.gate.clone(),
            rect: patch,
        });
    }

    let devices = devices_of(spec)?;
    let outline = Rect::new(0, -GAT_C.value, width, w + HEAD_TOP);
    Ok(Row {
        layout,
        active,
        outline,
        strips,
        heads,
        gates,
        devices,
        strappable,
    })
}

/// One device per name, its fingers summed. Every finger of a device must join the same two nets.
fn devices_of(spec: &RowSpec) -> Result<Vec<Device>, String> {
    let mut devices: Vec<Device> = vec![];
    for (i, finger) in spec.fingers.iter().enumerate() {
        let (left, right) = (&spec.diffusions[i], &spec.diffusions[i + 1]);
        match devices.iter_mut().find(|d| d.name == finger.device) {
            Some(d) => {
                let same = (d.drain == *left && d.source == *right)
                    || (d.drain == *right && d.source == *left);
                if !same || d.gate != finger.gate {
                    return Err(format!(
                        "finger {i} of {} joins {left}, {} and {right}, unlike its others",
                        d.name, finger.gate
                    ));
                }
                d.w += spec.w;
                d.fingers += 1;
            }
            None => devices.push(Device {
                name: finger.device.clone(),
                kind: spec.kind,
                drain: left.clone(),
                gate: finger.gate.clone(),
                source: right.clone(),
                body: spec.body.clone(),
                w: spec.w,
                l: spec.l,
                fingers: 1,
            }),
        }
    }
    // a diode is written with its drain on the gate
    for d in &mut devices {
        if d.gate == d.source && d.gate != d.drain {
            std::mem::swap(&mut d.drain, &mut d.source);
        }
    }
    Ok(devices)
}

/// Names which of a device's two channel nets is its drain.
pub fn orient(devices: &mut [Device], name: &str, drain: &str) -> Result<(), String> {
    let d = devices
        .iter_mut()
        .find(|d| d.name == name)
        .ok_or_else(|| format!("no device {name}"))?;
    if d.source == drain {
        std::mem::swap(&mut d.drain, &mut d.source);
    } else if d.drain != drain {
        return Err(format!("{name} does not reach {drain}"));
    }
    Ok(())
}
