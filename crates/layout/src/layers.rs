/// Drawn layers of SG13G2, with their GDS numbers from the kit's layer map.
#[derive(Clone, Copy, Debug, PartialEq, Eq, Hash, PartialOrd, Ord)]
pub enum Layer {
    Activ,
    GatPoly,
    Cont,
    PSd,
    Metal1,
    Via1,
    Metal2,
    Via2,
    Metal3,
    Via3,
    Metal4,
    Via4,
    NWell,
    ThickGateOx,
    Metal5,
    Mim,
    Vmim,
    TopVia1,
    TopMetal1,
    PolyRes,
    SalBlock,
    ExtBlock,
}

pub const DRAWING: i16 = 0;
pub const PIN: i16 = 2;
pub const TEXT: i16 = 25;

impl Layer {
    pub fn gds(self) -> i16 {
        match self {
            Layer::Activ => 1,
            Layer::GatPoly => 5,
            Layer::Cont => 6,
            Layer::PSd => 14,
            Layer::Metal1 => 8,
            Layer::Via1 => 19,
            Layer::Metal2 => 10,
            Layer::Via2 => 29,
            Layer::Metal3 => 30,
            Layer::Via3 => 49,
            Layer::Metal4 => 50,
            Layer::Via4 => 66,
            Layer::NWell => 31,
            Layer::ThickGateOx => 44,
            Layer::Metal5 => 67,
            Layer::Mim => 36,
            Layer::Vmim => 129,
            Layer::TopVia1 => 125,
            Layer::TopMetal1 => 126,
            Layer::PolyRes => 128,
            Layer::SalBlock => 28,
            Layer::ExtBlock => 111,
        }
    }

    pub fn name(self) -> &'static str {
        match self {
            Layer::Activ => "Activ",
            Layer::GatPoly => "GatPoly",
            Layer::Cont => "Cont",
            Layer::PSd => "pSD",
            Layer::Metal1 => "Metal1",
            Layer::Via1 => "Via1",
            Layer::Metal2 => "Metal2",
            Layer::Via2 => "Via2",
            Layer::Metal3 => "Metal3",
            Layer::Via3 => "Via3",
            Layer::Metal4 => "Metal4",
            Layer::Via4 => "Via4",
            Layer::NWell => "NWell",
            Layer::ThickGateOx => "ThickGateOx",
            Layer::Metal5 => "Metal5",
            Layer::Mim => "MIM",
            Layer::Vmim => "Vmim",
            Layer::TopVia1 => "TopVia1",
            Layer::TopMetal1 => "TopMetal1",
            Layer::PolyRes => "PolyRes",
            Layer::SalBlock => "SalBlock",
            Layer::ExtBlock => "EXTBlock",
        }
    }

    pub fn is_metal(self) -> bool {
        matches!(
            self,
            Layer::Metal1
                | Layer::Metal2
                | Layer::Metal3
                | Layer::Metal4
                | Layer::Metal5
                | Layer::TopMetal1
        )
    }

    pub const ALL: [Layer; 22] = [
        Layer::Activ,
        Layer::GatPoly,
        Layer::Cont,
        Layer::PSd,
        Layer::Metal1,
        Layer::Via1,
        Layer::Metal2,
        Layer::Via2,
        Layer::Metal3,
        Layer::Via3,
        Layer::Metal4,
        Layer::Via4,
        Layer::NWell,
        Layer::ThickGateOx,
        Layer::Metal5,
        Layer::Mim,
        Layer::Vmim,
        Layer::TopVia1,
        Layer::TopMetal1,
        Layer::PolyRes,
        Layer::SalBlock,
        Layer::ExtBlock,
    ];
}
