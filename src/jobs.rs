//! Independent jobs on a few threads. Each worker takes the next item as it finishes one,
//! and the results come back in the order of the items.

use std::sync::atomic::{AtomicUsize, Ordering};

/// `work` on every item, at most `jobs` at once, the results in the items' order
pub fn in_order<T: Sync, R: Send>(items: &[T], jobs: usize, work: impl Fn(&T) -> R + Sync) -> Vec<R> {
    let next = AtomicUsize::new(0);
    let mut done: Vec<(usize, R)> = std::thread::scope(|scope| {
        let workers: Vec<_> = (0..jobs.clamp(1, items.len().max(1)))
            .map(|_| {
                scope.spawn(|| {
                    let mut done = Vec::new();
                    loop {
                        let index = next.fetch_add(1, Ordering::Relaxed);
                        let Some(item) = items.get(index) else { break };
                        done.push((index, work(item)));
                    }
                    done
                })
            })
            .collect();
        workers.into_iter().flat_map(|worker| worker.join().expect("a worker thread panicked")).collect()
    });
    done.sort_by_key(|(index, _)| *index);
    done.into_iter().map(|(_, result)| result).collect()
}

#[cfg(test)]
mod tests {
    use super::*;

    #[test]
    fn order_and_limit_hold() {
        let running = AtomicUsize::new(0);
        let most = AtomicUsize::new(0);
        let items = [40u64, 5, 5, 5, 5, 5];
        let results = in_order(&items, 2, |&millis| {
            let now = running.fetch_add(1, Ordering::SeqCst) + 1;
            most.fetch_max(now, Ordering::SeqCst);
            std::thread::sleep(std::time::Duration::from_millis(millis));
            running.fetch_sub(1, Ordering::SeqCst);
            millis * 2
        });
        assert_eq!(results, [80, 10, 10, 10, 10, 10]);
        assert_eq!(most.load(Ordering::SeqCst), 2);
        assert!(in_order(&[] as &[u64], 4, |&x| x).is_empty());
        assert_eq!(in_order(&[3u64], 0, |&x| x), [3]);
    }
}
