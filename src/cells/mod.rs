pub mod bias;
pub mod ccii;
pub mod cdn;
pub mod cmfb;
pub mod inverter;
