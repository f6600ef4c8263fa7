// Whole-run scheduling

use super::worker::{Job, RunRequest};
use std::collections::VecDeque;

/// Fewest runs left a holder for which an idle worker joins a testbench that others hold. A join
/// costs a library load (about 50 runs' time). The least share is kept small anyway, because a
/// worker that may not join waits idle for the others to finish.
pub const LEAST_SHARE: usize = 24;

/// Runs of one testbench not yet handed out
#[derive(Debug)]
pub struct Queue {
    pub name: String,
    pub deck: String,
    runs: VecDeque<RunRequest>,
    /// Workers holding this testbench
    holders: usize,
}

impl Queue {
    pub fn remaining(&self) -> usize {
        self.runs.len()
    }
}

/// Every testbench of a call, handed out whole to the workers, largest first. Once no testbench is
/// left that nobody holds, an idle worker joins the testbench with the most runs left for each of
/// its holders, and the holders then share its runs. Every worker then ends with an equal share.
#[derive(Debug)]
pub struct Schedule {
    queues: Vec<Queue>,
    least_share: usize,
}

impl Schedule {
    pub fn new(mut jobs: Vec<Job>, least_share: usize) -> Schedule {
        // order the largest first
        jobs.sort_by(|left, right| right.runs.len().cmp(&left.runs.len()).then_with(|| left.name.cmp(&right.name)));

        // queue every job with runs
        let queues = jobs
            .into_iter()
            .filter(|job| !job.runs.is_empty())
            .map(|job| Queue { name: job.name, deck: job.deck, runs: job.runs.into(), holders: 0 })
            .collect();
        Schedule { queues, least_share: least_share.max(1) }
    }

    pub fn queue(&self, index: usize) -> &Queue {
        &self.queues[index]
    }

    pub fn testbenches(&self) -> usize {
        self.queues.len()
    }

    /// Next run for a worker that holds testbench `held`. It is a run of that testbench while one is
    /// left, and otherwise the first run of another.
    pub fn next(&mut self, held: Option<usize>) -> Option<(usize, RunRequest)> {
        // keep the held testbench
        if let Some(index) = held {
            if let Some(run) = self.queues[index].runs.pop_front() {
                return Some((index, run));
            }
            self.queues[index].holders -= 1;
        }

        // take the largest free testbench
        let free = self.queues.iter().position(|queue| queue.holders == 0 && !queue.runs.is_empty());

        // else join the busiest testbench
        let chosen = free.or_else(|| {
            self.queues
                .iter()
                .enumerate()
                .filter(|(_, queue)| queue.runs.len() / (queue.holders + 1) >= self.least_share)
                .max_by(|(left_index, left), (right_index, right)| {
                    let share = |queue: &Queue| queue.runs.len() as f64 / (queue.holders + 1) as f64;
                    share(left).total_cmp(&share(right)).then(right_index.cmp(left_index))
                })
                .map(|(index, _)| index)
        })?;

        // hand out its first run
        let queue = &mut self.queues[chosen];
        queue.holders += 1;
        let run = queue.runs.pop_front().expect("a chosen testbench has runs");
        Some((chosen, run))
    }
}

#[cfg(test)]
mod tests {
    use super::*;

    fn job(name: &str, runs: usize) -> Job {
        Job {
            name: name.into(),
            deck: String::new(),
            runs: (0..runs).map(|id| RunRequest { id, attempts: Vec::new() }).collect(),
        }
    }

    /// Busy time of each worker and the wall time when every run costs one
    /// unit and every testbench load costs `load` units. The worker that is
    /// free first asks next, the lowest slot on a tie.
    fn play(jobs: Vec<Job>, workers: usize, load: f64) -> (Vec<f64>, f64, usize) {
        let mut schedule = Schedule::new(jobs, LEAST_SHARE);
        let mut free_at = vec![0.0f64; workers];
        let mut held: Vec<Option<usize>> = vec![None; workers];
        let mut done = vec![false; workers];
        let mut loads = 0;

        // serve the first free worker
        while let Some(slot) =
            (0..workers).filter(|&slot| !done[slot]).min_by(|&a, &b| free_at[a].total_cmp(&free_at[b]).then(a.cmp(&b)))
        {
            match schedule.next(held[slot]) {
                Some((index, _)) => {
                    if held[slot] != Some(index) {
                        free_at[slot] += load;
                        loads += 1;
                    }
                    held[slot] = Some(index);
                    free_at[slot] += 1.0;
                }
                None => done[slot] = true,
            }
        }

        // take the wall time
        let wall = free_at.iter().cloned().fold(0.0, f64::max);
        (free_at, wall, loads)
    }

    /// A library load costs about as much as 50 runs
    const LOAD: f64 = 50.0;

    /// Testbenches of the CI sample: two arcs with two side states, four
    /// arcs with one, and six small capacitance testbenches
    fn sample() -> Vec<Job> {
        let mut jobs = vec![job("mux_a0", 1986), job("mux_a1", 1986)];
        for name in ["ebufn_a", "ebufn_te", "mux_s_positive", "mux_s_negative"] {
            jobs.push(job(name, 993));
        }
        for name in ["c_a", "c_te", "c_z", "c_a0", "c_a1", "c_s"] {
            jobs.push(job(name, 4));
        }
        jobs
    }

    #[test]
    fn shares_are_equal_at_every_worker_count() {
        println!("busy time of every worker on the CI sample's testbenches, sizes in both orders");
        // play both orders
        for workers in [2, 3, 6, 7, 8] {
            let mut reversed = sample();
            reversed.reverse();
            for jobs in [sample(), reversed] {
                let runs: usize = jobs.iter().map(|job| job.runs.len()).sum();
                let (busy, wall, loads) = play(jobs, workers, LOAD);
                let least = busy.iter().cloned().fold(f64::INFINITY, f64::min);
                println!(
                    "  {workers} workers: {loads} loads, busy {least:.0} to {wall:.0} units, efficiency {:.1} %",
                    100.0 * runs as f64 / (wall * workers as f64)
                );

                // check the idle time
                assert!(
                    wall - least <= LOAD + LEAST_SHARE as f64,
                    "{workers} workers: one idles {:.0} units",
                    wall - least
                );
            }
        }
    }

    #[test]
    fn unequal_sizes_in_both_orders_end_together() {
        println!("one large and one small testbench on 6 workers, in both orders");
        for jobs in [vec![job("large", 600), job("small", 60)], vec![job("small", 60), job("large", 600)]] {
            let (busy, wall, _) = play(jobs, 6, LOAD);
            println!("  busy {busy:?}");
            let least = busy.iter().cloned().fold(f64::INFINITY, f64::min);
            assert!(wall - least <= LOAD + LEAST_SHARE as f64, "a worker idles {} units", wall - least);
        }
    }

    #[test]
    fn largest_testbench_goes_first_and_small_ones_stay_whole() {
        println!("largest first; a testbench under twice the least share is never joined");
        let mut schedule = Schedule::new(vec![job("small", 30), job("large", 200)], LEAST_SHARE);
        let (first, _) = schedule.next(None).unwrap();
        assert_eq!(schedule.queue(first).name, "large");
        let (second, _) = schedule.next(None).unwrap();
        assert_eq!(schedule.queue(second).name, "small");

        // A third worker joins the large one, whose 198 runs are worth sharing.
        let (third, _) = schedule.next(None).unwrap();
        assert_eq!(third, first);

        // The small one, 29 runs on one holder, is not worth a second load.
        let mut small = Schedule::new(vec![job("small", 30)], LEAST_SHARE);
        assert!(small.next(None).is_some());
        assert!(small.next(None).is_none());
    }

    #[test]
    fn every_run_is_handed_out_once() {
        println!("every run once, whatever the worker count");
        for workers in [1, 5, 8] {
            let mut schedule = Schedule::new(sample(), LEAST_SHARE);
            let mut held = vec![None; workers];
            let mut seen = std::collections::BTreeSet::new();
            let mut active = workers;
            let mut slot = 0;

            // ask in turn until done
            while active > 0 {
                if let Some(current) = held[slot] {
                    if current == usize::MAX {
                        slot = (slot + 1) % workers;
                        continue;
                    }
                }
                match schedule.next(held[slot]) {
                    Some((index, run)) => {
                        assert!(seen.insert((schedule.queue(index).name.clone(), run.id)));
                        held[slot] = Some(index);
                    }
                    None => {
                        held[slot] = Some(usize::MAX);
                        active -= 1;
                    }
                }
                slot = (slot + 1) % workers;
            }
            assert_eq!(seen.len(), 2 * 1986 + 4 * 993 + 6 * 4);
        }
    }
}
