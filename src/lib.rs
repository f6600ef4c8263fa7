// guts library

pub mod cache;
pub mod check;
pub mod config;
pub mod deck;
pub mod fit;
pub mod function;
pub mod kit;
pub mod liberty;
pub mod measure;
pub mod ngspice;
pub mod plan;
pub mod report;
pub mod rng;
pub mod run;
pub mod table;
pub mod worker;
