use crate::Cell;

/// One slot of the tail bank: a unit on a tail node, or a dummy.
#[derive(Clone, Copy, Debug, PartialEq, Eq)]
pub enum Slot {
    Unit(&'static str),
    Dummy,
}

/// Tail nets of gm1 to gm4 in the bank.
pub const TAILS: [&str; 4] = ["t1", "t2", "t3", "t4"];

/// Two rows of units on vf. The t2 and t3 units form cross-coupled quads (t2 t3 over t3 t2), so both groups
/// share one centroid; t1 and t4 take the slots beside them, and dummies close each row and fill the lower one.
pub fn plan(quads: usize, first: usize, last: usize) -> [Vec<Slot>; 2] {
    use Slot::*;
    let mut upper = vec![Dummy];
    let mut lower = vec![Dummy];
    upper.extend((0..first).map(|_| Unit("t1")));
    lower.extend((0..first).map(|_| Dummy));
    for _ in 0..quads {
        upper.extend([Unit("t2"), Unit("t3")]);
        lower.extend([Unit("t3"), Unit("t2")]);
    }
    upper.extend((0..last).map(|_| Unit("t4")));
    lower.extend((0..last).map(|_| Dummy));
    upper.push(Dummy);
    lower.push(Dummy);
    [upper, lower]
}

/// The bank of the channel: five quads of t2 and t3, one unit each of t1 and t4.
pub fn channel_plan() -> [Vec<Slot>; 2] {
    plan(5, 1, 1)
}

/// The tail bank drawn from a plan: units of w by l nm with gates on vf and sources on vss, in one p+ ring.
pub fn tail_bank(name: &str, w: i64, l: i64, rows: &[Vec<Slot>]) -> Result<Cell, String> {
    let _ = (w, l, rows);
    Err(format!("{name}: not drawn yet"))
}
