use layout::{Layer, Layout, Rect};

fn layout_of(rects: &[Rect]) -> Layout {
    let mut layout = Layout::new("area");
    for r in rects {
        layout.add(Layer::Mim, *r);
    }
    layout.add(Layer::Metal1, Rect::new(-50, -50, 50, 50));
    layout
}

#[test]
fn overlapping_shapes_are_counted_once() {
    let cases: [(&[Rect], i128); 6] = [
        (&[], 0),
        (&[Rect::new(0, 0, 10, 20)], 200),
        (&[Rect::new(0, 0, 10, 10), Rect::new(20, 0, 30, 10)], 200),
        (&[Rect::new(0, 0, 10, 10), Rect::new(5, 5, 15, 15)], 175),
        (&[Rect::new(0, 0, 10, 10), Rect::new(2, 2, 4, 4)], 100),
        (&[Rect::new(0, 0, 10, 10), Rect::new(10, 0, 20, 10)], 200),
    ];
    for (rects, area) in cases {
        assert_eq!(layout_of(rects).area_of(Layer::Mim), area, "{rects:?}");
        let reversed: Vec<Rect> = rects.iter().rev().copied().collect();
        assert_eq!(
            layout_of(&reversed).area_of(Layer::Mim),
            area,
            "{reversed:?}"
        );
    }
}

#[test]
fn other_layers_are_not_counted() {
    let layout = layout_of(&[Rect::new(0, 0, 10, 10)]);
    assert_eq!(layout.area_of(Layer::Metal1), 10_000);
    assert_eq!(layout.area_of(Layer::Metal2), 0);
}
