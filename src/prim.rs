pub mod device;
pub mod mim;
pub mod mos;
pub mod pair;
pub mod ring;
pub mod stack;
