pub mod bias;
pub mod cdn;
pub mod cmfb;
pub mod inverter;
