use crate::error::{Error, Result};
use std::time::Instant;
use z3::ast::{Bool, Int};
use z3::{Params, SatResult, Solver};

pub const SEED: u32 = 1;
/// Resource units per check; z3 counts them the same way on every machine.
pub const RLIMIT: u32 = 50_000_000;

#[derive(Clone, Debug, Default)]
pub struct Stats {
    pub variables: usize,
    pub assertions: usize,
    pub checks: usize,
    pub rlimit_used: u64,
    pub seconds: f64,
}

/// A z3 solver with a fixed seed, a resource limit and named constraint
/// groups, so a failure can say where it stopped.
pub struct Model {
    solver: Solver,
    cell: String,
    group: String,
    pub stats: Stats,
}

pub enum Outcome {
    Sat(z3::Model),
    Unsat,
}

impl Model {
    pub fn new(cell: &str, seed: u32, rlimit: u32) -> Model {
        let solver = Solver::new();
        let mut params = Params::new();
        params.set_u32("random_seed", seed);
        params.set_u32("rlimit", rlimit);
        solver.set_params(&params);
        Model { solver, cell: cell.to_string(), group: "start".into(), stats: Stats::default() }
    }

    pub fn group(&mut self, name: &str) {
        self.group = name.to_string();
    }

    pub fn int(&mut self, name: &str) -> Int {
        self.stats.variables += 1;
        Int::new_const(name)
    }

    pub fn assert(&mut self, constraint: &Bool) {
        self.stats.assertions += 1;
        self.solver.assert(constraint);
    }

    pub fn push(&self) {
        self.solver.push();
    }

    pub fn pop(&self) {
        self.solver.pop(1);
    }

    /// Sat or unsat; unknown (the resource limit among its reasons) is an error.
    pub fn check(&mut self) -> Result<Outcome> {
        let start = Instant::now();
        let result = self.solver.check();
        self.stats.seconds += start.elapsed().as_secs_f64();
        self.stats.checks += 1;
        if let Some(z3::StatisticsValue::UInt(n)) = self.solver.get_statistics().value("rlimit count") {
            self.stats.rlimit_used = self.stats.rlimit_used.max(n as u64);
        }
        match result {
            SatResult::Sat => Ok(Outcome::Sat(self.solver.get_model().expect("a sat result has a model"))),
            SatResult::Unsat => Ok(Outcome::Unsat),
            SatResult::Unknown => Err(self.failure(&format!(
                "unknown ({})",
                self.solver.get_reason_unknown().unwrap_or_else(|| "no reason given".into())
            ))),
        }
    }

    /// A check of the constraints so far, so an unsat result names the group just added.
    pub fn settle(&mut self) -> Result<()> {
        match self.check()? {
            Outcome::Sat(_) => Ok(()),
            Outcome::Unsat => Err(self.failure("unsat")),
        }
    }

    pub fn error(&self, what: impl Into<String>) -> Error {
        crate::error::cell_error(&self.cell, what)
    }

    pub fn failure(&self, result: &str) -> Error {
        Error::Solver { cell: self.cell.clone(), result: result.to_string(), group: self.group.clone() }
    }
}

pub fn value(model: &z3::Model, var: &Int) -> i64 {
    model.eval(var, true).and_then(|v| v.as_i64()).expect("every variable has an integer value")
}

pub fn any(options: &[Bool]) -> Bool {
    Bool::or(options)
}
