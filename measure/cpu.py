import os

from correlation import cpu_seconds, run_post


def main(folder):
    print(f"cpu_s = {cpu_seconds(folder):.1f}")


if __name__ == "__main__":
    run_post(os.environ.get("SIGNOFF_BENCH", "cpu"), main)
