use std::collections::BTreeSet;
use std::fmt;

#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum MosKind {
    HvNmos,
    HvPmos,
}

impl MosKind {
    pub fn model(self) -> &'static str {
        match self {
            MosKind::HvNmos => "sg13_hv_nmos",
            MosKind::HvPmos => "sg13_hv_pmos",
        }
    }
}

impl fmt::Display for MosKind {
    fn fmt(&self, f: &mut fmt::Formatter<'_>) -> fmt::Result {
        f.write_str(self.model())
    }
}

/// One transistor. Width is the total over all fingers, in nm.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Device {
    pub name: String,
    pub kind: MosKind,
    pub drain: String,
    pub gate: String,
    pub source: String,
    pub body: String,
    pub w: i64,
    pub l: i64,
    pub fingers: u32,
}

impl Device {
    pub fn nets(&self) -> [&str; 4] {
        [&self.drain, &self.gate, &self.source, &self.body]
    }

    /// Drain, gate and source all on one net: a dummy that carries no current.
    pub fn is_shorted(&self) -> bool {
        self.drain == self.gate && self.gate == self.source
    }
}

/// One cap_cmim, top plate first, sizes in nm.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Capacitor {
    pub name: String,
    pub plus: String,
    pub minus: String,
    pub w: i64,
    pub l: i64,
}

impl Capacitor {
    pub const MODEL: &'static str = "cap_cmim";

    pub fn nets(&self) -> [&str; 2] {
        [&self.plus, &self.minus]
    }
}

/// One rppd: its two ends, the substrate under it, and the body's width and length in nm.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Resistor {
    pub name: String,
    pub a: String,
    pub b: String,
    pub body: String,
    pub w: i64,
    pub l: i64,
}

impl Resistor {
    pub const MODEL: &'static str = "rppd";

    pub fn nets(&self) -> [&str; 3] {
        [&self.a, &self.b, &self.body]
    }
}

/// One instance of another circuit: its name and the nets on the other circuit's ports, in their order.
#[derive(Clone, Debug, PartialEq, Eq)]
pub struct Instance {
    pub name: String,
    pub cell: String,
    pub nets: Vec<String>,
}

#[derive(Clone, Debug, Default, PartialEq, Eq)]
pub struct Circuit {
    pub name: String,
    pub ports: Vec<String>,
    pub devices: Vec<Device>,
    pub capacitors: Vec<Capacitor>,
    pub resistors: Vec<Resistor>,
    pub instances: Vec<Instance>,
    /// The circuits that the instances name, each once.
    pub children: Vec<Circuit>,
}

impl Circuit {
    pub fn new(name: impl Into<String>, ports: &[&str]) -> Self {
        Circuit {
            name: name.into(),
            ports: ports.iter().map(|p| p.to_string()).collect(),
            ..Default::default()
        }
    }

    pub fn nets(&self) -> BTreeSet<&str> {
        self.device_nets()
            .chain(self.ports.iter().map(|p| p.as_str()))
            .collect()
    }

    fn device_nets(&self) -> impl Iterator<Item = &str> {
        self.devices
            .iter()
            .flat_map(|d| d.nets())
            .chain(self.capacitors.iter().flat_map(|c| c.nets()))
            .chain(self.resistors.iter().flat_map(|r| r.nets()))
            .chain(
                self.instances
                    .iter()
                    .flat_map(|i| i.nets.iter().map(|n| n.as_str())),
            )
    }

    /// The circuit that an instance names.
    pub fn child(&self, cell: &str) -> Option<&Circuit> {
        self.children.iter().find(|c| c.name == cell)
    }

    /// The same circuit with every instance replaced by its devices. A device or inner net of an instance
    /// takes the instance's name and an underscore before its own, as an extracted netlist names it.
    pub fn flatten(&self) -> Result<Circuit, String> {
        let mut flat = Circuit {
            name: self.name.clone(),
            ports: self.ports.clone(),
            devices: self.devices.clone(),
            capacitors: self.capacitors.clone(),
            resistors: self.resistors.clone(),
            ..Default::default()
        };
        for instance in &self.instances {
            let child = self
                .child(&instance.cell)
                .ok_or_else(|| format!("{}: no circuit {}", self.name, instance.cell))?
                .flatten()?;
            if child.ports.len() != instance.nets.len() {
                return Err(format!(
                    "{}: instance {} gives {} nets to the {} ports of {}",
                    self.name,
                    instance.name,
                    instance.nets.len(),
                    child.ports.len(),
                    child.name
                ));
            }
            let net = |inner: &str| match child.ports.iter().position(|p| p == inner) {
                Some(k) => instance.nets[k].clone(),
                None => format!("{}_{inner}", instance.name),
            };
            let name = |inner: &str| format!("{}_{inner}", instance.name);
            for d in &child.devices {
                flat.devices.push(Device {
                    name: name(&d.name),
                    drain: net(&d.drain),
                    gate: net(&d.gate),
                    source: net(&d.source),
                    body: net(&d.body),
                    ..d.clone()
                });
            }
            for c in &child.capacitors {
                flat.capacitors.push(Capacitor {
                    name: name(&c.name),
                    plus: net(&c.plus),
                    minus: net(&c.minus),
                    ..c.clone()
                });
            }
            for r in &child.resistors {
                flat.resistors.push(Resistor {
                    name: name(&r.name),
                    a: net(&r.a),
                    b: net(&r.b),
                    body: net(&r.body),
                    ..r.clone()
                });
            }
        }
        Ok(flat)
    }

    /// Refuses a description that no writer should turn into a netlist.
    pub fn validate(&self) -> Result<(), String> {
        if !is_name(&self.name) {
            return Err(format!("'{}' is no cell name", self.name));
        }
        if self.ports.is_empty() {
            return Err(format!("{} has no ports", self.name));
        }
        if self.devices.is_empty()
            && self.capacitors.is_empty()
            && self.resistors.is_empty()
            && self.instances.is_empty()
        {
            return Err(format!("{} has no devices", self.name));
        }
        let mut defined = BTreeSet::new();
        for child in &self.children {
            child.validate()?;
            if child.name == self.name || !defined.insert(&child.name) {
                return Err(format!(
                    "{}: circuit {} is defined twice",
                    self.name, child.name
                ));
            }
        }
        let mut seen = BTreeSet::new();
        for port in &self.ports {
            if !is_name(port) || !seen.insert(port) {
                return Err(format!(
                    "{}: port '{port}' is garbled or repeated",
                    self.name
                ));
            }
        }
        let mut names = BTreeSet::new();
        for c in &self.capacitors {
            if !is_name(&c.name) || !names.insert(&c.name) {
                return Err(format!(
                    "{}: device name '{}' is garbled or repeated",
                    self.name, c.name
                ));
            }
            if let Some(net) = c.nets().iter().find(|n| !is_name(n)) {
                return Err(format!(
                    "{}: capacitor {} has a garbled net '{net}'",
                    self.name, c.name
                ));
            }
            if c.w <= 0 || c.l <= 0 {
                return Err(format!(
                    "{}: capacitor {} has no size (w {} nm, l {} nm)",
                    self.name, c.name, c.w, c.l
                ));
            }
        }
        for r in &self.resistors {
            if !is_name(&r.name) || !names.insert(&r.name) {
                return Err(format!(
                    "{}: device name '{}' is garbled or repeated",
                    self.name, r.name
                ));
            }
            if let Some(net) = r.nets().iter().find(|n| !is_name(n)) {
                return Err(format!(
                    "{}: resistor {} has a garbled net '{net}'",
                    self.name, r.name
                ));
            }
            if r.a == r.b {
                return Err(format!(
                    "{}: resistor {} has both ends on {}",
                    self.name, r.name, r.a
                ));
            }
            if r.w <= 0 || r.l <= 0 {
                return Err(format!(
                    "{}: resistor {} has no size (w {} nm, l {} nm)",
                    self.name, r.name, r.w, r.l
                ));
            }
        }
        for d in &self.devices {
            if !is_name(&d.name) || !names.insert(&d.name) {
                return Err(format!(
                    "{}: device name '{}' is garbled or repeated",
                    self.name, d.name
                ));
            }
            if let Some(net) = d.nets().iter().find(|n| !is_name(n)) {
                return Err(format!(
                    "{}: device {} has a garbled net '{net}'",
                    self.name, d.name
                ));
            }
            if d.w <= 0 || d.l <= 0 || d.fingers == 0 {
                return Err(format!(
                    "{}: device {} has no size (w {} nm, l {} nm, {} fingers)",
                    self.name, d.name, d.w, d.l, d.fingers
                ));
            }
            if d.w % d.fingers as i64 != 0 {
                return Err(format!(
                    "{}: device {} width {} nm does not split into {} equal fingers",
                    self.name, d.name, d.w, d.fingers
                ));
            }
        }
        for i in &self.instances {
            if !is_name(&i.name) || !names.insert(&i.name) {
                return Err(format!(
                    "{}: instance name '{}' is garbled or repeated",
                    self.name, i.name
                ));
            }
            let child = self.child(&i.cell).ok_or_else(|| {
                format!(
                    "{}: instance {} names {}, which is not defined",
                    self.name, i.name, i.cell
                )
            })?;
            if child.ports.len() != i.nets.len() {
                return Err(format!(
                    "{}: instance {} gives {} nets to the {} ports of {}",
                    self.name,
                    i.name,
                    i.nets.len(),
                    child.ports.len(),
                    child.name
                ));
            }
            if let Some(net) = i.nets.iter().find(|n| !is_name(n)) {
                return Err(format!(
                    "{}: instance {} has a garbled net '{net}'",
                    self.name, i.name
                ));
            }
        }
        let used: BTreeSet<&str> = self.device_nets().collect();
        if let Some(port) = self.ports.iter().find(|p| !used.contains(p.as_str())) {
            return Err(format!("{}: port {port} reaches no device", self.name));
        }
        Ok(())
    }
}

pub fn is_name(text: &str) -> bool {
    let mut chars = text.chars();
    matches!(chars.next(), Some(c) if c.is_ascii_alphabetic())
        && chars.all(|c| c.is_ascii_alphanumeric() || c == '_')
}
