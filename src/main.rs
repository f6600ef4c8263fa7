// guts command line

fn main() {
    println!("guts");
}
